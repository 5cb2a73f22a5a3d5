#include "gds.hpp"

#include "fileio.hpp"

#include <cmath>
#include <cstdint>
#include <limits>
#include <stdexcept>
#include <string>

namespace pix {
namespace {

// RECORD TYPES (record type << 8 | data type)
constexpr std::uint16_t kHeader = 0x0002;
constexpr std::uint16_t kBgnLib = 0x0102;
constexpr std::uint16_t kLibName = 0x0206;
constexpr std::uint16_t kUnits = 0x0305;
constexpr std::uint16_t kEndLib = 0x0400;
constexpr std::uint16_t kBgnStr = 0x0502;
constexpr std::uint16_t kStrName = 0x0606;
constexpr std::uint16_t kEndStr = 0x0700;
constexpr std::uint16_t kBoundary = 0x0800;
constexpr std::uint16_t kText = 0x0C00;
constexpr std::uint16_t kLayer = 0x0D02;
constexpr std::uint16_t kDatatype = 0x0E02;
constexpr std::uint16_t kXY = 0x1003;
constexpr std::uint16_t kEndEl = 0x1100;
constexpr std::uint16_t kTextType = 0x1602;
constexpr std::uint16_t kPresentation = 0x1701;
constexpr std::uint16_t kString = 0x1906;

constexpr std::size_t kMaxRecord = 0xFFFE;  // largest even record length
constexpr std::size_t kMaxText = 512;       // STRING limit of the stream format
constexpr std::uint16_t kCentreMiddle = 0x0005;

void append16(std::string& data, std::uint16_t value) {
    data += static_cast<char>(value >> 8);
    data += static_cast<char>(value & 0xFF);
}

class Stream {
public:
    void record(std::uint16_t type, const std::string& data = {}) {
        std::size_t length = data.size() + 4;
        if (length > kMaxRecord || length % 2 != 0)
            throw std::runtime_error("gds: record of " + std::to_string(length) + " bytes");
        append16(bytes_, static_cast<std::uint16_t>(length));
        append16(bytes_, type);
        bytes_ += data;
    }

    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;
};

void append32(std::string& data, std::int32_t value) {
    auto bits = static_cast<std::uint32_t>(value);
    for (int shift = 24; shift >= 0; shift -= 8)
        data += static_cast<char>((bits >> shift) & 0xFF);
}

// A double has 53 significant bits and the GDS real 56, so the base-16 mantissa holds it without
// rounding. 1e-9 therefore comes out as 0x3944B82FA09B5A54, the same bytes KLayout writes.
std::string real8(double value) {
    std::uint64_t bits = 0;
    if (value != 0.0) {
        if (!std::isfinite(value))
            throw std::runtime_error("gds: real out of range");
        int exponent2 = 0;
        double fraction = std::frexp(std::fabs(value), &exponent2);  // [0.5, 1)
        auto mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 53));

        // value = mantissa / 2^56 * 16^exponent16 with the mantissa shifted left by 0 to 3 bits
        int exponent16 = exponent2 >= 0 ? (exponent2 + 3) / 4 : -(-exponent2 / 4);
        mantissa <<= 3 + exponent2 - 4 * exponent16;
        int biased = exponent16 + 64;
        if (biased < 0 || biased > 127)
            throw std::runtime_error("gds: real out of range");
        bits = (value < 0 ? 1ULL << 63 : 0) | static_cast<std::uint64_t>(biased) << 56 | mantissa;
    }
    std::string data;
    for (int shift = 56; shift >= 0; shift -= 8)
        data += static_cast<char>((bits >> shift) & 0xFF);
    return data;
}

std::string ascii(const std::string& text) {
    std::string data = text;
    if (data.size() % 2 != 0)
        data += '\0';
    return data;
}

std::string int16(int value) {
    std::string data;
    append16(data, static_cast<std::uint16_t>(value));
    return data;
}

std::int32_t coord32(Coord value, const std::string& what) {
    if (value < std::numeric_limits<std::int32_t>::min() ||
        value > std::numeric_limits<std::int32_t>::max())
        throw std::runtime_error("gds: " + what + " coordinate " + std::to_string(value) +
                                 " outside int32");
    return static_cast<std::int32_t>(value);
}

const GdsLayer& lookup(const LayerMap& layers, const std::string& name) {
    auto found = layers.find(name);
    if (found == layers.end())
        throw std::runtime_error("gds: layer '" + name + "' not in the layer map");
    const GdsLayer& layer = found->second;
    if (layer.layer < 0 || layer.layer > 32767 || layer.datatype < 0 || layer.datatype > 32767)
        throw std::runtime_error("gds: layer '" + name + "' has a number outside 0..32767");
    return layer;
}

void check_name(const std::string& text, const std::string& what) {
    if (text.empty())
        throw std::runtime_error("gds: empty " + what);
    if (text.size() > kMaxText)
        throw std::runtime_error("gds: " + what + " '" + text.substr(0, 32) + "...' is too long");
    for (char c : text) {
        auto code = static_cast<unsigned char>(c);
        if (code <= 0x20 || code >= 0x7F)
            throw std::runtime_error("gds: " + what + " '" + text + "' holds a blank or non-ASCII byte");
    }
}

std::string zero_dates() {
    std::string data;
    for (int i = 0; i < 12; ++i)
        append16(data, 0);
    return data;
}

std::string stream_bytes(const CellLayout& cell, const LayerMap& layers) {
    check_name(cell.name, "cell name");

    Stream out;
    out.record(kHeader, int16(600));
    out.record(kBgnLib, zero_dates());
    out.record(kLibName, ascii("pixcount"));
    out.record(kUnits, real8(1e-3) + real8(1e-9));
    out.record(kBgnStr, zero_dates());
    out.record(kStrName, ascii(cell.name));

    // SHAPES
    for (const Shape& shape : cell.shapes) {
        const GdsLayer& layer = lookup(layers, shape.layer);
        const Rect& box = shape.box;
        if (box.empty())
            throw std::runtime_error("gds: empty rectangle on " + shape.layer);
        std::int32_t x0 = coord32(box.x0, shape.layer);
        std::int32_t y0 = coord32(box.y0, shape.layer);
        std::int32_t x1 = coord32(box.x1, shape.layer);
        std::int32_t y1 = coord32(box.y1, shape.layer);

        std::string xy;
        for (std::int32_t value : {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0})
            append32(xy, value);
        out.record(kBoundary);
        out.record(kLayer, int16(layer.layer));
        out.record(kDatatype, int16(layer.datatype));
        out.record(kXY, xy);
        out.record(kEndEl);
    }

    // LABELS
    for (const Label& label : cell.labels) {
        const GdsLayer& layer = lookup(layers, label.layer);
        check_name(label.text, "label text");
        std::string xy;
        append32(xy, coord32(label.x, label.layer));
        append32(xy, coord32(label.y, label.layer));
        out.record(kText);
        out.record(kLayer, int16(layer.layer));
        out.record(kTextType, int16(layer.datatype));
        out.record(kPresentation, int16(kCentreMiddle));
        out.record(kXY, xy);
        out.record(kString, ascii(label.text));
        out.record(kEndEl);
    }

    out.record(kEndStr);
    out.record(kEndLib);
    return out.bytes();
}

}  // namespace

std::string gds_bytes(const CellLayout& cell, const LayerMap& layers) { return stream_bytes(cell, layers); }

void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path) {
    write_file(path, gds_bytes(cell, layers), "gds");
}

}  // namespace pix
