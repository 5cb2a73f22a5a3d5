#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <string>

#include <unistd.h>

#include "fileio.hpp"

namespace fs = std::filesystem;
using namespace pix;

namespace {

class Folder {
public:
    Folder() {
        path = fs::temp_directory_path() / ("pixtests_fileio_" + std::to_string(::getpid()) + "_" +
                                            ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(path);
        fs::create_directories(path);
    }
    ~Folder() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
    std::string file(const std::string& name) const { return (path / name).string(); }
    void write(const std::string& name, const std::string& text) const {
        std::ofstream(path / name, std::ios::binary) << text;
    }
    std::string read(const std::string& name) const {
        std::ifstream in(path / name, std::ios::binary);
        return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    }
    std::set<std::string> names() const {
        std::set<std::string> found;
        for (const auto& entry : fs::directory_iterator(path)) found.insert(entry.path().filename().string());
        return found;
    }
    fs::path path;
};

std::string commit_error(FileSet& files) {
    try {
        files.commit();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(FileSet, WriteFileReplacesTheOldFile) {
    Folder folder;
    folder.write("cell.gds", "old");
    write_file(folder.file("cell.gds"), "new", "gds");
    EXPECT_EQ(folder.read("cell.gds"), "new");
    EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds"}));
}

TEST(FileSet, EveryFileIsPutInPlace) {
    Folder folder;
    folder.write("cell.gds", "old gds");
    folder.write("cell.lef", "old lef");
    FileSet files;
    files.add(folder.file("cell.gds"), "new gds", "gds");
    files.add(folder.file("cell.lef"), "new lef", "lef");
    files.add(folder.file("cell.json"), "new dump", "dump");
    EXPECT_EQ(folder.read("cell.gds"), "old gds");
    files.commit();
    EXPECT_EQ(folder.read("cell.gds"), "new gds");
    EXPECT_EQ(folder.read("cell.lef"), "new lef");
    EXPECT_EQ(folder.read("cell.json"), "new dump");
    EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds", "cell.lef", "cell.json"}));
}

// A directory in place of one target stops the rename of that file, after or before the others
TEST(FileSet, ADirectoryAtOneTargetKeepsEveryOldFile) {
    for (const bool directory_first : {false, true}) {
        Folder folder;
        folder.write("cell.gds", "old gds");
        folder.write("cell.json", "old dump");
        fs::create_directory(folder.path / "cell.lef");
        {
            FileSet files;
            if (directory_first) files.add(folder.file("cell.lef"), "new lef", "lef");
            files.add(folder.file("cell.gds"), "new gds", "gds");
            files.add(folder.file("cell.json"), "new dump", "dump");
            files.add(folder.file("cell.new"), "new file", "report");
            if (!directory_first) files.add(folder.file("cell.lef"), "new lef", "lef");
            const std::string message = commit_error(files);
            EXPECT_EQ(message.rfind("lef: cannot rename to " + folder.file("cell.lef") + ": ", 0), 0u) << message;
        }
        EXPECT_EQ(folder.read("cell.gds"), "old gds") << directory_first;
        EXPECT_EQ(folder.read("cell.json"), "old dump") << directory_first;
        EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds", "cell.json", "cell.lef"})) << directory_first;
    }
}

TEST(FileSet, AParentThatIsAFileStopsTheWrite) {
    Folder folder;
    folder.write("cell.gds", "old gds");
    folder.write("plain", "");
    {
        FileSet files;
        files.add(folder.file("cell.gds"), "new gds", "gds");
        EXPECT_THROW(files.add(folder.file("plain/cell.lef"), "new lef", "lef"), std::runtime_error);
    }
    EXPECT_EQ(folder.read("cell.gds"), "old gds");
    EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds", "plain"}));
}

TEST(FileSet, OnePathTwiceIsRefused) {
    Folder folder;
    FileSet files;
    files.add(folder.file("cell.gds"), "gds", "gds");
    try {
        files.add(folder.file("./cell.gds"), "lef", "lef");
        FAIL() << "one path was taken twice";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("is also the gds file"), std::string::npos) << error.what();
    }
}

// Another program fills a reserved temporary, and one left empty fails the set
TEST(FileSet, AReservedFileIsPutInPlaceWithTheRest) {
    Folder folder;
    folder.write("cell.gds", "old gds");
    folder.write("cell.lef", "old lef");
    {
        FileSet files;
        std::ofstream(files.reserve(folder.file("cell.gds"), "gds")) << "new gds";
        files.add(folder.file("cell.lef"), "new lef", "lef");
        files.commit();
    }
    EXPECT_EQ(folder.read("cell.gds"), "new gds");
    EXPECT_EQ(folder.read("cell.lef"), "new lef");
    {
        FileSet files;
        files.add(folder.file("cell.lef"), "newer lef", "lef");
        files.reserve(folder.file("cell.gds"), "gds");
        EXPECT_NE(commit_error(files).find("gds: cannot rename to"), std::string::npos);
    }
    EXPECT_EQ(folder.read("cell.gds"), "new gds");
    EXPECT_EQ(folder.read("cell.lef"), "new lef");
    EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds", "cell.lef"}));
}

TEST(FileSet, NothingIsWrittenWithoutCommit) {
    Folder folder;
    folder.write("cell.gds", "old gds");
    {
        FileSet files;
        files.add(folder.file("cell.gds"), "new gds", "gds");
        files.add(folder.file("cell.lef"), "new lef", "lef");
    }
    EXPECT_EQ(folder.read("cell.gds"), "old gds");
    EXPECT_EQ(folder.names(), (std::set<std::string>{"cell.gds"}));
}
