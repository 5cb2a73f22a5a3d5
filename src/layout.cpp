#include "layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>

#include "access.hpp"

namespace pix {

namespace {

constexpr Coord unbounded = std::numeric_limits<Coord>::max() / 4;

[[noreturn]] void fail(const CellSource& source, const std::string& what) {
    throw LayoutError(source.path + ": " + what);
}

Coord floor_to(Coord value, Coord grid) {
    Coord q = value / grid;
    if (value % grid != 0 && value < 0) --q;
    return q * grid;
}

// A column of contacts centred in [lo, hi], as many as fit at Cnt.a plus Cnt.b pitch
std::vector<std::pair<Coord, Coord>> contact_stack(Coord lo, Coord hi, const Rules& r, Coord grid) {
    std::vector<std::pair<Coord, Coord>> spans;
    if (hi - lo < r.cnt_a) return spans;
    const Coord pitch = r.cnt_a + r.cnt_b;
    const Coord count = (hi - lo + r.cnt_b) / pitch;
    const Coord stack = count * r.cnt_a + (count - 1) * r.cnt_b;
    const Coord start = lo + floor_to((hi - lo - stack) / 2, grid);
    for (Coord k = 0; k < count; ++k) spans.push_back({start + k * pitch, start + k * pitch + r.cnt_a});
    return spans;
}

struct Builder {
    const Template& t;
    const Subckt& sch;
    const CellSource& src;
    CellLayout cell;
    std::string power, ground;

    Builder(const Template& tmpl, const Subckt& schematic, const CellSource& source)
        : t(tmpl), sch(schematic), src(source) {}

    void add(const std::string& layer, Rect box, const std::string& net = "") {
        cell.shapes.push_back({layer, box, net});
    }

    std::vector<Rect> metal1_of(const std::string& net) const {
        std::vector<Rect> boxes;
        for (const Shape& s : cell.shapes)
            if (s.layer == "Metal1" && s.net == net) boxes.push_back(s.box);
        return boxes;
    }

    void ports() {
        if (src.name != sch.name) fail(src, "cell " + src.name + " but the schematic holds " + sch.name);
        std::set<std::string> port_names;
        for (const PortInfo& port : sch.ports) {
            port_names.insert(port.name);
            const PinSource* pin = src.pin(port.name);
            if (!pin) fail(src, "port " + port.name + " of the schematic has no entry in [pins]");
            static const std::map<std::string, char> letter{
                {"input", 'I'}, {"output", 'O'}, {"inout", 'B'}, {"power", 'B'}, {"ground", 'B'}};
            if (letter.at(pin->kind) != port.direction)
                fail(src, "pin " + port.name + " is " + pin->kind + " but *.PININFO gives " + port.direction);
            Pin p;
            p.name = port.name;
            if (pin->kind == "power" || pin->kind == "ground") {
                p.direction = "INOUT";
                p.use = pin->kind == "power" ? "POWER" : "GROUND";
                std::string& slot = pin->kind == "power" ? power : ground;
                if (!slot.empty()) fail(src, "more than one " + pin->kind + " pin");
                slot = port.name;
            } else {
                p.direction = pin->kind == "input" ? "INPUT" : pin->kind == "output" ? "OUTPUT" : "INOUT";
                p.use = "SIGNAL";
            }
            cell.pins.push_back(p);
        }
        for (const PinSource& pin : src.pins)
            if (!port_names.count(pin.name)) fail(src, "pin " + pin.name + " is not a port of the schematic");
        if (power.empty() || ground.empty()) fail(src, "a cell needs one power and one ground pin");
    }

    void frame() {
        const Coord w = cell.width, h = cell.height, rail = t.rail_width / 2;
        add("Metal1", {0, -rail, w, rail}, ground);
        add("Metal1", {0, h - rail, w, h + rail}, power);
        add("NWell", {-t.nwell_overhang, t.well_split, w + t.nwell_overhang, h + t.nwell_overhang});
        add("DigiBnd", {0, 0, w, h});
        add("prBoundary", {0, 0, w, h});
    }

    void tap() {
        const Rules& r = t.rules;
        const TapRules& tap = t.tap;
        const Coord w = cell.width, h = cell.height;

        // NWELL TIE
        const Rect ntie{tap.ntie_side, h - tap.ntie_top - tap.ntie_height, w - tap.ntie_side, h - tap.ntie_top};
        add("Activ", ntie);
        const Coord ny0 = ntie.y0 + r.cnt_c;
        const auto ncolumns = contact_stack(ntie.x0 + r.cnt_c, ntie.x1 - r.cnt_c, r, t.grid);
        if (ncolumns.empty() || ny0 + r.cnt_a > ntie.y1 - r.cnt_c) fail(src, "the NWell tie holds no contact");
        for (const auto& [x0, x1] : ncolumns) add("Cont", {x0, ny0, x1, ny0 + r.cnt_a});
        add("Metal1", {ncolumns.front().first - r.m1_c1, ny0, ncolumns.back().second + r.m1_c1, h}, power);

        // SUBSTRATE TIE
        const Rect psd{tap.psd_inset, tap.psd_inset, w - tap.psd_inset, tap.psd_top};
        const Rect ptie{psd.x0 + tap.psd_c1, psd.y0 + tap.psd_c1, psd.x1 - tap.psd_c1, psd.y1 - tap.psd_c1};
        add("pSD", psd);
        add("Activ", ptie);
        const auto pcolumns = contact_stack(ptie.x0 + r.cnt_c, ptie.x1 - r.cnt_c, r, t.grid);
        const auto prows = contact_stack(ptie.y0 + r.cnt_c, ptie.y1 - r.cnt_c, r, t.grid);
        if (pcolumns.empty() || prows.empty()) fail(src, "the substrate tie holds no contact");
        for (const auto& [x0, x1] : pcolumns)
            for (const auto& [y0, y1] : prows) add("Cont", {x0, y0, x1, y1});
        add("Metal1", {pcolumns.front().first, 0, pcolumns.back().second, prows.back().second + r.m1_c1}, ground);
    }

    struct Finger {
        const Mosfet* device = nullptr;
        std::string left, right;
    };

    Finger finger(const std::string& name, bool flip, bool pmos) const {
        if (name.empty()) fail(src, "a column with one finger needs the placer");
        const Mosfet* found = nullptr;
        for (const Mosfet& m : sch.devices)
            if (m.name == name) found = &m;
        if (!found) fail(src, "device " + name + " is not in the schematic");
        if (found->is_pmos() != pmos) fail(src, "device " + name + " is placed in the wrong row");
        if (found->ng != 1) fail(src, "device " + name + " has fingers, which need the placer");
        const double nm = found->finger_width() * 1000.0;
        const Coord width = std::llround(nm);
        if (std::fabs(nm - width) > 1e-6 || width % t.grid != 0)
            fail(src, "device " + name + " has a finger width off the manufacturing grid");
        return flip ? Finger{found, found->drain, found->source} : Finger{found, found->source, found->drain};
    }

    void logic() {
        const Rules& r = t.rules;
        const Coord w = cell.width, h = cell.height;
        add("pSD", {-t.psd_overhang, t.well_split, w + t.psd_overhang, h + t.psd_overhang});
        if (src.columns.empty()) fail(src, "a logic cell needs at least one column");

        // FINGERS AND SLOTS
        std::vector<Finger> nrow, prow;
        std::set<std::string> placed;
        for (const GateColumn& column : src.columns) {
            nrow.push_back(finger(column.nmos, column.flip_nmos, false));
            prow.push_back(finger(column.pmos, column.flip_pmos, true));
            for (const std::string& name : {column.nmos, column.pmos})
                if (!placed.insert(name).second) fail(src, "device " + name + " is placed twice");
            if (nrow.back().device->gate != prow.back().device->gate)
                fail(src, "devices " + column.nmos + " and " + column.pmos + " share a poly but not a gate net");
        }
        for (const Mosfet& m : sch.devices)
            if (!placed.count(m.name)) fail(src, "device " + m.name + " is not placed");

        const size_t columns = src.columns.size();
        auto slot_net = [&](const std::vector<Finger>& row, size_t slot) {
            if (slot == 0) return row[0].left;
            if (slot == columns) return row[columns - 1].right;
            if (row[slot - 1].right != row[slot].left)
                fail(src, "a diffusion break between columns " + std::to_string(slot - 1) + " and " +
                              std::to_string(slot) + " needs the placer");
            return row[slot].left;
        };

        // X POSITIONS
        std::vector<Coord> contact_x, gate_x;
        Coord x = t.edge_activ + r.cnt_c;
        for (size_t k = 0; k <= columns; ++k) {
            contact_x.push_back(x);
            if (k == columns) break;
            gate_x.push_back(x + r.cnt_a + r.cnt_f);
            x = gate_x.back() + t.gate_length + r.cnt_f;
        }
        if (contact_x.back() + r.cnt_a + r.cnt_c + t.edge_activ > w)
            fail(src, "the devices need more than " + std::to_string(src.sites) + " sites");

        // ACTIV
        auto band = [&](const Mosfet& m, bool pmos) {
            const Coord width = std::llround(m.finger_width() * 1000.0);
            return pmos ? std::make_pair(t.pmos_activ_top - width, t.pmos_activ_top)
                        : std::make_pair(t.nmos_activ_bottom, t.nmos_activ_bottom + width);
        };
        for (size_t k = 0; k < columns; ++k) {
            for (bool pmos : {false, true}) {
                const auto [y0, y1] = band(*(pmos ? prow : nrow)[k].device, pmos);
                add("Activ", {contact_x[k] - r.cnt_c, y0, contact_x[k + 1] + r.cnt_a + r.cnt_c, y1});
            }
        }

        // GATES AND PADS
        std::vector<Rect> polys;
        const Coord poly_y0 = t.nmos_activ_bottom - r.gat_c, poly_y1 = t.pmos_activ_top + r.gat_c;
        std::vector<std::pair<Rect, std::string>> gate_contacts;
        for (size_t k = 0; k < columns; ++k) {
            const Rect line{gate_x[k], poly_y0, gate_x[k] + t.gate_length, poly_y1};
            const Coord centre = gate_x[k] + t.gate_length / 2;
            const Coord pad_x = t.metal2_track(src.columns[k].pad_track);
            if (src.columns[k].pad_track < 0 || std::llabs(pad_x - centre) > t.pad_offset_max)
                fail(src, "column " + std::to_string(k) + ": pad track is more than " +
                              std::to_string(t.pad_offset_max) + " nm from the gate");
            const Rect pad{pad_x - t.pad / 2, t.contact_row_y - t.pad / 2, pad_x + t.pad / 2, t.contact_row_y + t.pad / 2};
            if (pad.x0 < t.edge_gatpoly || pad.x1 > w - t.edge_gatpoly)
                fail(src, "column " + std::to_string(k) + ": pad too near the cell side");
            for (size_t j = 0; j < polys.size(); ++j)
                if (gap(pad, polys[j]) < r.gat_b || gap(line, polys[j]) < r.gat_b)
                    fail(src, "column " + std::to_string(k) + ": poly closer than Gat.b to column " +
                                  std::to_string(j / 2));
            polys.push_back(line);
            polys.push_back(pad);
            add("GatPoly", line);
            add("GatPoly", pad);
            const Coord half = r.cnt_a / 2;
            const Rect contact{pad_x - half, t.contact_row_y - half, pad_x + half, t.contact_row_y + half};
            add("Cont", contact);
            gate_contacts.push_back({contact, nrow[k].device->gate});
        }

        // DIFFUSION CONTACTS AND STRAPS
        const Coord rail_top = t.rail_width / 2;
        const Coord landing = r.v1_a / 2 + r.v1_c;
        const Coord row_low = t.contact_row_y - landing - r.m1_b;
        const Coord row_high = t.contact_row_y + landing + r.m1_b;
        for (size_t k = 0; k <= columns; ++k) {
            const std::string nnet = slot_net(nrow, k), pnet = slot_net(prow, k);
            const bool joined = nnet == pnet;
            if (nnet == power || pnet == ground) fail(src, "a supply net sits in the wrong row");

            const Mosfet& ndev = *nrow[std::min(k, columns - 1)].device;
            const Mosfet& pdev = *prow[std::min(k, columns - 1)].device;
            auto nband = band(ndev, false);
            auto pband = band(pdev, true);
            if (k > 0 && k < columns) {
                nband.second = std::min(nband.second, band(*nrow[k - 1].device, false).second);
                pband.first = std::max(pband.first, band(*prow[k - 1].device, true).first);
            }

            const Coord nlo = nnet == ground ? -unbounded : rail_top + r.m1_b;
            const Coord nhi = joined ? unbounded : row_low;
            const Coord plo = joined ? -unbounded : row_high;
            const Coord phi = pnet == power ? unbounded : h - rail_top - r.m1_b;
            const auto ncontacts = contact_stack(std::max(nband.first + r.cnt_c, nlo + r.m1_c1),
                                                 std::min(nband.second - r.cnt_c, nhi - r.m1_c1), r, t.grid);
            const auto pcontacts = contact_stack(std::max(pband.first + r.cnt_c, plo + r.m1_c1),
                                                 std::min(pband.second - r.cnt_c, phi - r.m1_c1), r, t.grid);
            if (ncontacts.empty() || pcontacts.empty())
                fail(src, "diffusion " + std::to_string(k) + " has no room for a contact");

            const Coord x0 = contact_x[k], x1 = x0 + r.cnt_a;
            for (const auto& [y0, y1] : ncontacts) add("Cont", {x0, y0, x1, y1});
            for (const auto& [y0, y1] : pcontacts) add("Cont", {x0, y0, x1, y1});

            auto strap = [&](Coord y0, Coord y1, const std::string& net) {
                Rect box{x0, y0, x1, y1};
                if (net == ground) box.y0 = 0;
                if (net == power) box.y1 = h;
                widen(box, net);
                add("Metal1", box, net);
            };
            const Coord nbottom = ncontacts.front().first - r.m1_c1, ntop = ncontacts.back().second + r.m1_c1;
            const Coord pbottom = pcontacts.front().first - r.m1_c1, ptop = pcontacts.back().second + r.m1_c1;
            if (joined) {
                strap(nbottom, ptop, nnet);
            } else {
                strap(nbottom, ntop, nnet);
                strap(pbottom, ptop, pnet);
            }
        }

        // BARS
        for (const Bar& bar : src.bars) {
            if (bar.track < 1 || bar.track > static_cast<int>(t.metal1_tracks.size()))
                fail(src, "bar of " + bar.net + " on a track outside the cell");
            if (bar.from < 0 || t.metal2_track(bar.to) >= w)
                fail(src, "bar of " + bar.net + " reaches a Metal2 track outside the cell");
            const Coord y = t.metal1_tracks[bar.track - 1];
            const Coord end = r.v1_a / 2 + r.v1_c1;
            add("Metal1", {t.metal2_track(bar.from) - end, y - landing, t.metal2_track(bar.to) + end, y + landing}, bar.net);
        }
        for (const auto& [contact, net] : gate_contacts) {
            const std::vector<Rect> metal = metal1_of(net);
            const Rect along_x{contact.x0 - r.m1_c1, contact.y0, contact.x1 + r.m1_c1, contact.y1};
            const Rect along_y{contact.x0, contact.y0 - r.m1_c1, contact.x1, contact.y1 + r.m1_c1};
            if (!covered(along_x, metal) && !covered(along_y, metal))
                fail(src, "the gate contact of net " + net + " has no Metal1 bar over it");
        }
    }

    // A signal strap takes in the Via1 landing of the nearest Metal2 track, where that track runs over it
    void widen(Rect& box, const std::string& net) const {
        if (net == power || net == ground) return;
        const Coord landing = t.rules.v1_a / 2 + t.rules.v1_c;
        const Coord centre = (box.x0 + box.x1) / 2;
        const Coord index = (centre - t.metal2_offset + t.metal2_pitch / 2) / t.metal2_pitch;
        const Coord track = t.metal2_track(static_cast<int>(index));
        if (std::llabs(track - centre) > landing) return;
        box.x0 = std::min(box.x0, track - landing);
        box.x1 = std::max(box.x1, track + landing);
    }

    void pins_and_labels() {
        const Coord w = cell.width, h = cell.height;
        for (Pin& pin : cell.pins) {
            if (pin.use != "SIGNAL") {
                const bool top = pin.use == "POWER";
                const Coord rail = t.rail_width / 2;
                add("Metal1.pin", top ? Rect{0, h - rail, w, h + rail} : Rect{0, -rail, w, rail}, pin.name);
                cell.labels.push_back({"Metal1.text", pin.name, w / 2, top ? h : 0});
                continue;
            }
            const std::vector<Rect> metal = metal1_of(pin.name);
            if (metal.empty()) fail(src, "pin " + pin.name + " has no Metal1");
            for (const Rect& box : metal) add("Metal1.pin", box, pin.name);
            pin.access = access_points(cell, t, pin.name);
            if (static_cast<int>(pin.access.size()) < t.min_access_points)
                fail(src, "pin " + pin.name + " has " + std::to_string(pin.access.size()) +
                              " Metal2 access points, fewer than " + std::to_string(t.min_access_points));
            cell.labels.push_back({"Metal1.text", pin.name, pin.access.front().x, pin.access.front().y});
        }
    }
};

}  // namespace

CellLayout build_layout(const Template& tmpl, const Subckt& schematic, const CellSource& source) {
    Builder b(tmpl, schematic, source);
    b.cell.name = source.name;
    b.cell.site = tmpl.site_name;
    b.cell.lef_class = source.kind == "tap" ? "CORE WELLTAP" : "CORE";
    b.cell.width = source.sites * tmpl.site_width;
    b.cell.height = tmpl.height;
    b.ports();
    b.frame();
    if (source.kind == "tap") {
        if (!schematic.devices.empty()) fail(source, "a tap cell holds no devices");
        b.tap();
    } else {
        b.logic();
    }
    b.pins_and_labels();
    return b.cell;
}

}  // namespace pix
