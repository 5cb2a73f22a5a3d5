#include "fileio.hpp"

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <system_error>

#include <unistd.h>

namespace pix {

namespace fs = std::filesystem;

namespace {

std::string normal(const std::string& path) {
    std::error_code error;
    const fs::path absolute = fs::absolute(path, error);
    return (error ? fs::path(path) : absolute).lexically_normal().string();
}

}  // namespace

FileSet::~FileSet() { discard(); }

std::string FileSet::temporary_for(const std::string& path, const std::string& what) {
    for (const Entry& entry : entries_)
        if (normal(entry.path) == normal(path))
            throw std::runtime_error(what + ": " + path + " is also the " + entry.what + " file");
    Entry entry;
    entry.path = path;
    entry.temporary = path + ".tmp" + std::to_string(::getpid());
    entry.what = what;
    entries_.push_back(entry);
    return entry.temporary;
}

void FileSet::add(const std::string& path, const std::string& bytes, const std::string& what) {
    const std::string temporary = temporary_for(path, what);
    std::ofstream file(temporary, std::ios::binary | std::ios::trunc);
    if (file) file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file) throw std::runtime_error(what + ": cannot write " + path);
}

std::string FileSet::reserve(const std::string& path, const std::string& what) { return temporary_for(path, what); }

void FileSet::commit() {
    // BACKUPS
    // Each old file is kept under a second name until every rename has succeeded. A single file needs
    // none, because its one rename either happens or not.
    if (entries_.size() > 1) {
        for (Entry& entry : entries_) {
            std::error_code error;
            const fs::file_status status = fs::symlink_status(entry.path, error);
            if (!fs::exists(status) || fs::is_directory(status)) continue;
            const std::string backup = entry.path + ".old" + std::to_string(::getpid());
            fs::remove(backup, error);
            fs::create_hard_link(entry.path, backup, error);
            if (error) {
                error.clear();
                fs::copy_file(entry.path, backup, fs::copy_options::overwrite_existing, error);
            }
            if (error) throw std::runtime_error(entry.what + ": cannot keep the old " + entry.path + ": " + error.message());
            entry.backup = backup;
        }
    }

    // RENAMES
    for (Entry& entry : entries_) {
        std::error_code error;
        fs::rename(entry.temporary, entry.path, error);
        if (error) {
            std::string message = entry.what + ": cannot rename to " + entry.path + ": " + error.message();
            restore(message);
            throw std::runtime_error(message);
        }
        entry.placed = true;
    }
    for (Entry& entry : entries_) {
        std::error_code error;
        if (!entry.backup.empty()) fs::remove(entry.backup, error);
    }
    entries_.clear();
}

// A file that cannot be put back keeps its old content under the backup name, which the message gives
void FileSet::restore(std::string& message) noexcept {
    for (Entry& entry : entries_) {
        if (!entry.placed) continue;
        std::error_code error;
        if (entry.backup.empty()) fs::remove(entry.path, error);
        else fs::rename(entry.backup, entry.path, error);
        if (error) {
            message += "; " + entry.path + " could not be put back";
            if (!entry.backup.empty()) message += ", its old content is in " + entry.backup;
        }
        entry.backup.clear();
        entry.placed = false;
    }
}

void FileSet::discard() noexcept {
    for (const Entry& entry : entries_) {
        std::error_code error;
        if (!entry.placed) fs::remove(entry.temporary, error);
        if (!entry.backup.empty()) fs::remove(entry.backup, error);
    }
    entries_.clear();
}

void write_file(const std::string& path, const std::string& bytes, const std::string& what) {
    FileSet files;
    files.add(path, bytes, what);
    files.commit();
}

}  // namespace pix
