#include "access.hpp"

#include <algorithm>

namespace pix {

bool covered(const Rect& inner, const std::vector<Rect>& cover) {
    if (inner.empty()) return true;
    std::vector<Coord> xs{inner.x0, inner.x1}, ys{inner.y0, inner.y1};
    for (const Rect& r : cover) {
        for (Coord x : {r.x0, r.x1})
            if (x > inner.x0 && x < inner.x1) xs.push_back(x);
        for (Coord y : {r.y0, r.y1})
            if (y > inner.y0 && y < inner.y1) ys.push_back(y);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

    // every elementary piece must sit in one rectangle
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        for (size_t j = 0; j + 1 < ys.size(); ++j) {
            const Rect piece{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            const bool inside = std::any_of(cover.begin(), cover.end(),
                                            [&](const Rect& r) { return r.contains(piece); });
            if (!inside) return false;
        }
    }
    return true;
}

std::vector<AccessPoint> access_points(const CellLayout& cell, const Template& tmpl, const std::string& net) {
    const Rules& r = tmpl.rules;
    std::vector<Rect> own, foreign_m1, foreign_m2;
    for (const Shape& s : cell.shapes) {
        if (s.layer == "Metal1") (s.net == net ? own : foreign_m1).push_back(s.box);
        if (s.layer == "Metal2" && s.net != net) foreign_m2.push_back(s.box);
    }

    const Coord half = r.v1_a / 2;
    auto clear = [](const Rect& box, const std::vector<Rect>& others, Coord space) {
        return std::all_of(others.begin(), others.end(),
                           [&](const Rect& o) { return gap(box, o) >= static_cast<double>(space); });
    };

    std::vector<AccessPoint> points;
    for (int i = 0; tmpl.metal2_track(i) < cell.width; ++i) {
        const Coord x = tmpl.metal2_track(i);
        for (Coord y : tmpl.metal1_tracks) {
            const Rect cut{x - half, y - half, x + half, y + half};
            if (!covered(cut, own)) continue;

            // enclosures either way round
            bool metal1 = false, metal2 = false;
            for (bool along_x : {false, true}) {
                const Coord side1 = half + r.v1_c, end1 = half + r.v1_c1;
                const Rect m1 = along_x ? Rect{x - end1, y - side1, x + end1, y + side1}
                                        : Rect{x - side1, y - end1, x + side1, y + end1};
                const bool inside = m1.x0 >= tmpl.edge_metal1 && m1.x1 <= cell.width - tmpl.edge_metal1;
                if (inside && clear(m1, foreign_m1, r.m1_b)) metal1 = true;

                const Coord side2 = half + r.m2_c, end2 = half + r.m2_c1;
                const Rect m2 = along_x ? Rect{x - end2, y - side2, x + end2, y + side2}
                                        : Rect{x - side2, y - end2, x + side2, y + end2};
                if (clear(m2, foreign_m2, r.m2_b)) metal2 = true;
            }
            if (metal1 && metal2) points.push_back({x, y});
        }
    }
    return points;
}

}  // namespace pix
