#include <gtest/gtest.h>

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <vector>

#include <nlohmann/json.hpp>

#include "dump.hpp"
#include "gds.hpp"

namespace {

namespace fs = std::filesystem;
using pix::CellLayout;
using pix::Coord;
using pix::LayerMap;

constexpr Coord kInt32Max = std::numeric_limits<std::int32_t>::max();
constexpr Coord kInt32Min = std::numeric_limits<std::int32_t>::min();

// FIXTURES
class ScratchDir {
public:
    ScratchDir() {
        std::string pattern = (fs::temp_directory_path() / "pixgds.XXXXXX").string();
        if (::mkdtemp(pattern.data()) == nullptr)
            throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
    }
    ~ScratchDir() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    std::string file(const std::string& name) const { return (path_ / name).string(); }
    std::vector<std::string> names() const {
        std::vector<std::string> result;
        for (const auto& entry : fs::directory_iterator(path_))
            result.push_back(entry.path().filename().string());
        std::sort(result.begin(), result.end());
        return result;
    }

private:
    fs::path path_;
};

const LayerMap kLayers = {
    {"Activ", {1, 0}},    {"Metal1", {8, 0}},  {"Metal1.pin", {8, 2}},
    {"Metal1.text", {8, 25}}, {"Metal2", {10, 0}}, {"prBoundary", {189, 4}},
};

CellLayout small_cell() {
    CellLayout cell;
    cell.name = "GDS_X1";
    cell.site = "PixSite";
    cell.lef_class = "CORE";
    cell.width = 960;
    cell.height = 2940;
    cell.shapes = {
        {"Metal1", {0, -130, 960, 130}, "VSS"},
        {"Metal1", {150, 600, 350, 1800}, "A"},
        {"Metal1.pin", {150, 600, 350, 1800}, "A"},
        {"Metal2", {-200, -50, 0, 2000}, ""},
        {"Activ", {-105, 270, 545, 990}, ""},
        {"prBoundary", {0, 0, 960, 2940}, ""},
    };
    cell.labels = {
        {"Metal1.text", "A", 250, 1200},
        {"Metal1.text", "VSS", -480, -7},
    };
    cell.pins = {{"A", "INPUT", "SIGNAL", {{240, 840}, {240, 1260}}},
                 {"VSS", "INOUT", "GROUND", {}}};
    return cell;
}

std::string read_bytes(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

// Runs the interpreter named by PYTHON_EXE. A missing interpreter or a failed run is a test failure.
::testing::AssertionResult run_python(const std::string& script, const std::string& argument, std::string& output) {
    const char* python = std::getenv("PYTHON_EXE");
    if (python == nullptr || *python == '\0')
        return ::testing::AssertionFailure() << "PYTHON_EXE is not set";
    std::string command = quoted(python) + " -c " + quoted(script) + " " + quoted(argument);
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        return ::testing::AssertionFailure() << "cannot start " << python;
    output.clear();
    char buffer[4096];
    std::size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        output.append(buffer, count);
    int status = ::pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        return ::testing::AssertionFailure() << command << " failed with status " << status << ":\n" << output;
    return ::testing::AssertionSuccess();
}

const char* const kReadBack = R"(
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
meta = {info.name: info.value for info in layout.each_meta_info()}
print("libname", meta.get("libname"))
print("dbu", layout.dbu)
print("tops", " ".join(cell.name for cell in layout.top_cells()))
lines = []
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                lines.append(f"text {cell.name} {info.layer}/{info.datatype} {text.string} {text.x} {text.y}")
            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox()
                lines.append(f"box {cell.name} {info.layer}/{info.datatype} {box.left} {box.bottom} {box.right} {box.top}")
            else:
                lines.append(f"other {cell.name} {info.layer}/{info.datatype} {shape}")
for line in sorted(lines):
    print(line)
)";

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

struct Record {
    std::uint16_t type;
    std::string data;
};

std::vector<Record> records_of(const std::string& bytes) {
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < bytes.size()) {
        if (bytes.size() - at < 4)
            throw std::runtime_error("truncated record header at " + std::to_string(at));
        auto byte = [&](std::size_t i) { return static_cast<unsigned char>(bytes[at + i]); };
        std::size_t length = byte(0) << 8 | byte(1);
        auto type = static_cast<std::uint16_t>(byte(2) << 8 | byte(3));
        if (length < 4 || length % 2 != 0 || at + length > bytes.size())
            throw std::runtime_error("bad record length " + std::to_string(length) + " at " + std::to_string(at));
        records.push_back({type, bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return records;
}

std::string hex(const std::string& data) {
    std::string text;
    char digits[3];
    for (char c : data) {
        std::snprintf(digits, sizeof digits, "%02X", static_cast<unsigned char>(c));
        text += digits;
    }
    return text;
}

// ROUND TRIP
TEST(Gds, RoundTripThroughKlayout) {
    ScratchDir scratch;
    CellLayout cell = small_cell();
    std::string path = scratch.file("small.gds");
    pix::write_gds(cell, kLayers, path);

    std::vector<std::string> expected;
    for (const auto& shape : cell.shapes) {
        const auto& layer = kLayers.at(shape.layer);
        std::ostringstream line;
        line << "box " << cell.name << ' ' << layer.layer << '/' << layer.datatype << ' ' << shape.box.x0 << ' '
             << shape.box.y0 << ' ' << shape.box.x1 << ' ' << shape.box.y1;
        expected.push_back(line.str());
    }
    for (const auto& label : cell.labels) {
        const auto& layer = kLayers.at(label.layer);
        std::ostringstream line;
        line << "text " << cell.name << ' ' << layer.layer << '/' << layer.datatype << ' ' << label.text << ' '
             << label.x << ' ' << label.y;
        expected.push_back(line.str());
    }
    std::sort(expected.begin(), expected.end());
    expected.insert(expected.begin(), {"libname pixcount", "dbu 0.001", "tops GDS_X1"});

    std::string output;
    ASSERT_TRUE(run_python(kReadBack, path, output));
    EXPECT_EQ(lines_of(output), expected);
}

TEST(Gds, ReadBackFailsOnGarbledStream) {
    ScratchDir scratch;
    std::string path = scratch.file("garbled.gds");
    pix::write_gds(small_cell(), kLayers, path);
    write_text(path, read_bytes(path).substr(0, 40));
    std::string output;
    EXPECT_FALSE(run_python(kReadBack, path, output));
}

// STREAM FORMAT
TEST(Gds, RecordsFollowStreamFormat) {
    ScratchDir scratch;
    CellLayout cell = small_cell();
    cell.name = "ODD";  // odd lengths need a pad byte
    cell.labels = {{"Metal1.text", "VSS", -480, -7}};
    cell.shapes = {{"Metal1", {-130, -7, 960, 130}, ""}};
    std::string path = scratch.file("odd.gds");
    pix::write_gds(cell, kLayers, path);

    std::vector<Record> records = records_of(read_bytes(path));
    std::vector<std::uint16_t> types;
    for (const auto& record : records)
        types.push_back(record.type);
    std::vector<std::uint16_t> expected_types = {0x0002, 0x0102, 0x0206, 0x0305, 0x0502, 0x0606,  // library, structure
                                                 0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,          // boundary
                                                 0x0C00, 0x0D02, 0x1602, 0x1701, 0x1003, 0x1906, 0x1100,  // text
                                                 0x0700, 0x0400};
    ASSERT_EQ(types, expected_types);

    EXPECT_EQ(hex(records[0].data), "0258");
    EXPECT_EQ(records[1].data, std::string(24, '\0'));
    EXPECT_EQ(records[2].data, "pixcount");
    EXPECT_EQ(hex(records[3].data), "3E4189374BC6A7F0" "3944B82FA09B5A54");
    EXPECT_EQ(records[4].data, std::string(24, '\0'));
    EXPECT_EQ(records[5].data, std::string("ODD\0", 4));
    EXPECT_EQ(hex(records[7].data), "0008");
    EXPECT_EQ(hex(records[8].data), "0000");
    EXPECT_EQ(hex(records[9].data),
              "FFFFFF7E" "FFFFFFF9" "000003C0" "FFFFFFF9" "000003C0" "00000082"
              "FFFFFF7E" "00000082" "FFFFFF7E" "FFFFFFF9");
    EXPECT_EQ(hex(records[12].data), "0008");
    EXPECT_EQ(hex(records[13].data), "0019");
    EXPECT_EQ(hex(records[14].data), "0005");
    EXPECT_EQ(hex(records[15].data), "FFFFFE20" "FFFFFFF9");
    EXPECT_EQ(records[16].data, std::string("VSS\0", 4));
}

TEST(Gds, RecordWalkRejectsBadLength) {
    EXPECT_THROW(records_of(std::string("\x00\x03\x00\x02", 4)), std::runtime_error);
    EXPECT_THROW(records_of(std::string("\x00\x06\x00\x02\x02", 5)), std::runtime_error);
    EXPECT_THROW(records_of(std::string("\x00\x04\x04", 3)), std::runtime_error);
}

TEST(Gds, TwoWritesAreByteIdentical) {
    ScratchDir scratch;
    pix::write_gds(small_cell(), kLayers, scratch.file("first.gds"));
    pix::write_gds(small_cell(), kLayers, scratch.file("second.gds"));
    std::string first = read_bytes(scratch.file("first.gds"));
    EXPECT_FALSE(first.empty());
    EXPECT_EQ(first, read_bytes(scratch.file("second.gds")));
    EXPECT_EQ(scratch.names(), (std::vector<std::string>{"first.gds", "second.gds"}));
}

// REJECTED INPUT
TEST(Gds, UnknownLayerThrowsAndKeepsOldFile) {
    ScratchDir scratch;
    std::string path = scratch.file("cell.gds");
    write_text(path, "old");

    CellLayout cell = small_cell();
    cell.shapes.push_back({"Metal9", {0, 0, 10, 10}, ""});
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    cell = small_cell();
    cell.labels.push_back({"Metal9.text", "Z", 0, 0});
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    EXPECT_EQ(read_bytes(path), "old");
    EXPECT_EQ(scratch.names(), std::vector<std::string>{"cell.gds"});
}

TEST(Gds, CoordinateLimits) {
    ScratchDir scratch;
    std::string path = scratch.file("limits.gds");
    auto with_box = [](pix::Rect box) {
        CellLayout cell = small_cell();
        cell.shapes.push_back({"Metal2", box, ""});
        return cell;
    };
    auto with_label = [](Coord x, Coord y) {
        CellLayout cell = small_cell();
        cell.labels.push_back({"Metal1.text", "Z", x, y});
        return cell;
    };

    EXPECT_NO_THROW(pix::write_gds(with_box({kInt32Min, kInt32Min, kInt32Max, kInt32Max}), kLayers, path));
    EXPECT_THROW(pix::write_gds(with_box({kInt32Min - 1, 0, 10, 10}), kLayers, path), std::runtime_error);
    EXPECT_THROW(pix::write_gds(with_box({0, kInt32Min - 1, 10, 10}), kLayers, path), std::runtime_error);
    EXPECT_THROW(pix::write_gds(with_box({0, 0, kInt32Max + 1, 10}), kLayers, path), std::runtime_error);
    EXPECT_THROW(pix::write_gds(with_box({0, 0, 10, kInt32Max + 1}), kLayers, path), std::runtime_error);

    EXPECT_NO_THROW(pix::write_gds(with_label(kInt32Max, kInt32Min), kLayers, path));
    EXPECT_THROW(pix::write_gds(with_label(kInt32Max + 1, 0), kLayers, path), std::runtime_error);
    EXPECT_THROW(pix::write_gds(with_label(0, kInt32Min - 1), kLayers, path), std::runtime_error);
}

TEST(Gds, LayerNumberLimits) {
    ScratchDir scratch;
    std::string path = scratch.file("layers.gds");
    LayerMap layers = kLayers;
    layers["Metal2"] = {32767, 32767};
    EXPECT_NO_THROW(pix::write_gds(small_cell(), layers, path));
    layers["Metal2"] = {32768, 0};
    EXPECT_THROW(pix::write_gds(small_cell(), layers, path), std::runtime_error);
    layers["Metal2"] = {10, 32768};
    EXPECT_THROW(pix::write_gds(small_cell(), layers, path), std::runtime_error);
    layers["Metal2"] = {-1, 0};
    EXPECT_THROW(pix::write_gds(small_cell(), layers, path), std::runtime_error);
}

TEST(Gds, GarbledCellThrows) {
    ScratchDir scratch;
    std::string path = scratch.file("garbled.gds");

    CellLayout cell = small_cell();
    cell.shapes.push_back({"Metal1", {10, 0, 10, 10}, ""});
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    cell = small_cell();
    cell.labels.push_back({"Metal1.text", "", 0, 0});
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    cell = small_cell();
    cell.labels.push_back({"Metal1.text", "A B", 0, 0});
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    cell = small_cell();
    cell.name = "";
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);

    cell = small_cell();
    cell.labels.push_back({"Metal1.text", std::string(512, 'L'), 0, 0});
    EXPECT_NO_THROW(pix::write_gds(cell, kLayers, path));
    cell.labels.back().text += 'L';
    EXPECT_THROW(pix::write_gds(cell, kLayers, path), std::runtime_error);
}

TEST(Gds, UnwritablePathThrows) {
    ScratchDir scratch;
    EXPECT_THROW(pix::write_gds(small_cell(), kLayers, scratch.file("absent/cell.gds")), std::runtime_error);
    EXPECT_TRUE(scratch.names().empty());
}

// SHAPE DUMP
TEST(Gds, DumpHoldsShapesLabelsAndPins) {
    CellLayout cell = small_cell();
    std::string text = pix::dump_json(cell, kLayers);
    EXPECT_EQ(text.substr(0, text.find('\n')), "{\"generator\": \"pixgen\",");

    auto dump = nlohmann::ordered_json::parse(text);
    EXPECT_EQ(dump["cell"], "GDS_X1");
    EXPECT_EQ(dump["dbu_um"], 0.001);
    EXPECT_EQ(dump["width"], 960);
    EXPECT_EQ(dump["height"], 2940);
    EXPECT_EQ(dump["shapes"].size(), cell.shapes.size());
    EXPECT_EQ(dump["shapes"][0].dump(), R"({"layer":[8,0],"box":[0,-130,960,130]})");
    EXPECT_EQ(dump["shapes"][3].dump(), R"({"layer":[10,0],"box":[-200,-50,0,2000]})");
    EXPECT_EQ(dump["shapes"][5].dump(), R"({"layer":[189,4],"box":[0,0,960,2940]})");
    EXPECT_EQ(dump["labels"].dump(),
              R"([{"layer":[8,25],"text":"A","x":250,"y":1200},{"layer":[8,25],"text":"VSS","x":-480,"y":-7}])");
    EXPECT_EQ(dump["pins"].dump(), R"([{"name":"A","access":[[240,840],[240,1260]]},{"name":"VSS","access":[]}])");
}

TEST(Gds, DumpKeepsFieldOrder) {
    std::string text = pix::dump_json(small_cell(), kLayers);
    std::vector<std::size_t> positions;
    for (const char* key : {"\"cell\"", "\"dbu_um\"", "\"width\"", "\"height\"", "\"shapes\"", "\"labels\"", "\"pins\""})
        positions.push_back(text.find(key));
    EXPECT_TRUE(std::is_sorted(positions.begin(), positions.end()));
    EXPECT_EQ(std::count(positions.begin(), positions.end(), std::string::npos), 0);
    EXPECT_NE(text.find("  {\"layer\":[8,0],\"box\":[0,-130,960,130]},\n"), std::string::npos) << text;
}

TEST(Gds, DumpOfEmptyListsIsValid) {
    CellLayout cell = small_cell();
    cell.labels.clear();
    cell.pins.clear();
    auto dump = nlohmann::ordered_json::parse(pix::dump_json(cell, kLayers));
    EXPECT_TRUE(dump["labels"].is_array() && dump["labels"].empty());
    EXPECT_TRUE(dump["pins"].is_array() && dump["pins"].empty());
}

TEST(Gds, DumpUnknownLayerThrows) {
    CellLayout cell = small_cell();
    cell.shapes.push_back({"Metal9", {0, 0, 10, 10}, ""});
    EXPECT_THROW(pix::dump_json(cell, kLayers), std::runtime_error);

    cell = small_cell();
    cell.labels.push_back({"Metal9.text", "Z", 0, 0});
    EXPECT_THROW(pix::dump_json(cell, kLayers), std::runtime_error);
}

TEST(Gds, DumpRejectsBadText) {
    CellLayout cell = small_cell();
    cell.labels.push_back({"Metal1.text", "\xff", 0, 0});
    EXPECT_THROW(pix::dump_json(cell, kLayers), std::runtime_error);
}

TEST(Gds, WriteDumpMatchesText) {
    ScratchDir scratch;
    std::string path = scratch.file("cell.json");
    pix::write_dump(small_cell(), kLayers, path);
    EXPECT_EQ(read_bytes(path), pix::dump_json(small_cell(), kLayers));
    EXPECT_EQ(scratch.names(), std::vector<std::string>{"cell.json"});
    EXPECT_THROW(pix::write_dump(small_cell(), kLayers, scratch.file("absent/cell.json")), std::runtime_error);
}

}  // namespace
