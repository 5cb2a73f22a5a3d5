#pragma once

#include <string>
#include <vector>

namespace pix {

// Files written next to their targets and renamed into place together by commit(). A failure before or
// during commit() leaves every target as it was, and the destructor removes the temporaries left over.
// Messages start with `what` (gds, lef, dump).
class FileSet {
public:
    FileSet() = default;
    FileSet(const FileSet&) = delete;
    FileSet& operator=(const FileSet&) = delete;
    ~FileSet();

    void add(const std::string& path, const std::string& bytes, const std::string& what);

    // The temporary that another program must fill for `path`
    std::string reserve(const std::string& path, const std::string& what);

    void commit();

private:
    struct Entry {
        std::string path, temporary, backup, what;
        bool placed = false;
    };

    std::string temporary_for(const std::string& path, const std::string& what);
    void restore(std::string& message) noexcept;
    void discard() noexcept;

    std::vector<Entry> entries_;
};

// One file through a set of its own, so a failed run never leaves a partial file
void write_file(const std::string& path, const std::string& bytes, const std::string& what);

}  // namespace pix
