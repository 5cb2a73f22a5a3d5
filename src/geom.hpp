#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace pix {

using Coord = std::int64_t;  // database units of 1 nm

// Sets of shapes joined by touching
struct Pieces {
    std::vector<size_t> parent;

    explicit Pieces(size_t count) : parent(count) {
        for (size_t i = 0; i < count; ++i) parent[i] = i;
    }
    size_t root(size_t i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    }
    void join(size_t a, size_t b) { parent[root(a)] = root(b); }
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool contains(const Rect& other) const {
        return x0 <= other.x0 && y0 <= other.y0 && other.x1 <= x1 && other.y1 <= y1;
    }
    bool overlaps(const Rect& other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// Gap between two rectangles, Euclidean, 0 where they touch or overlap
double gap(const Rect& a, const Rect& b);

struct GdsLayer {
    int layer = 0;
    int datatype = 0;
};

// A drawn rectangle. The layer is a name of the template's [layers] table.
struct Shape {
    std::string layer;
    Rect box;
    std::string net;  // empty where the shape has no net (wells, implant, boundary)
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0, y = 0;
};

struct AccessPoint {
    Coord x = 0, y = 0;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    std::vector<AccessPoint> access;
};

struct CellLayout {
    std::string name;
    std::string site;
    std::string lef_class;  // CORE or CORE WELLTAP
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;  // drawing, pin and boundary layers
    std::vector<Label> labels;
    std::vector<Pin> pins;      // in port order
};

}  // namespace pix
