#include "layout.hpp"

#include <algorithm>
#include <cstdlib>
#include <limits>
#include <map>
#include <optional>
#include <set>

#include "access.hpp"
#include "route.hpp"

namespace pix {

namespace {

constexpr Coord unbounded = std::numeric_limits<Coord>::max() / 4;

// A placement that cannot be drawn or routed, so the next one is tried
class Rejected : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const CellSource& source, const std::string& what) {
    throw LayoutError(source.path + ": " + what);
}

// Area covered by a set of boxes, nm2
long long union_area(const std::vector<Rect>& boxes) {
    std::vector<Coord> xs, ys;
    for (const Rect& b : boxes) {
        xs.push_back(b.x0), xs.push_back(b.x1);
        ys.push_back(b.y0), ys.push_back(b.y1);
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    long long area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i)
        for (size_t j = 0; j + 1 < ys.size(); ++j)
            for (const Rect& b : boxes)
                if (b.x0 <= xs[i] && xs[i + 1] <= b.x1 && b.y0 <= ys[j] && ys[j + 1] <= b.y1) {
                    area += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
                    break;
                }
    return area;
}

Coord floor_to(Coord value, Coord grid) {
    Coord q = value / grid;
    if (value % grid != 0 && value < 0) --q;
    return q * grid;
}

using Span = std::pair<Coord, Coord>;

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

// Metal1 half width of a Via1 landing, across the wire
Coord via_side(const Template& t) { return t.rules.v1_a / 2 + t.rules.v1_c; }

// Left edge of the contact centred between two gates that share a contacted diffusion
Coord shared_contact_x0(const Template& t, Coord left_gate, Coord right_gate) {
    return floor_to((left_gate + right_gate) / 2 - t.rules.cnt_a / 2, t.grid);
}

struct Builder {
    const Template& t;
    const Subckt& sch;
    const CellSource& src;
    CellLayout cell;
    std::string power, ground;
    int metal2_shapes = 0;  // drawn by the router
    long long wiring = 0;   // area the router drew on Metal1 and Metal2, nm2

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

    // PLACED DEVICES
    // One contact column of a row, between two fingers or at the end of one
    struct ContactColumn {
        bool pmos = false;
        std::string net;
        Coord x0 = 0;
        Coord band0 = 0, band1 = 0;  // Activ both fingers cover
    };

    std::pair<Coord, Coord> band(const Finger& f) const {
        return f.pmos ? std::make_pair(t.pmos_activ_top - f.width, t.pmos_activ_top)
                      : std::make_pair(t.nmos_activ_bottom, t.nmos_activ_bottom + f.width);
    }

    std::vector<std::pair<Rect, std::string>> gate_contacts;
    std::vector<Rect> gate_covers;  // Metal1 over each gate contact, as drawn
    std::vector<Station> stations;  // contact columns and pads, where routing may land
    bool routed_cell = false;
    bool past_signal_straps = false;  // pad exits may cross signal straps, which routing can cut back

    void logic(const PlacementProblem& problem, const Placement& placement, bool routed) {
        const Rules& r = t.rules;
        routed_cell = routed;
        const Coord w = cell.width, h = cell.height, gl = t.gate_length;
        add("pSD", {-t.psd_overhang, t.well_split, w + t.psd_overhang, h + t.psd_overhang_top});

        // ROWS
        std::vector<ContactColumn> contacts;
        std::vector<bool> column_nmos(placement.columns()), column_pmos(placement.columns());
        for (bool pmos : {false, true}) {
            std::vector<int> row;
            for (int f = 0; f < static_cast<int>(problem.fingers.size()); ++f)
                if (problem.fingers[f].pmos == pmos) row.push_back(f);
            std::sort(row.begin(), row.end(), [&](int a, int b) { return placement.column[a] < placement.column[b]; });

            for (size_t i = 0; i < row.size(); ++i) {
                const Finger& f = problem.fingers[row[i]];
                const int col = placement.column[row[i]];
                (pmos ? column_pmos : column_nmos)[col] = true;
                const Coord x = placement.gate_x[col];
                const std::string left = placement.flip[row[i]] ? f.drain : f.source;
                const std::string right = placement.flip[row[i]] ? f.source : f.drain;
                const auto [y0, y1] = band(f);
                if (pmos ? (left == ground || right == ground) : (left == power || right == power))
                    fail(src, "a supply net sits in the wrong row");

                // A finger wider than its neighbour keeps Gat.d from the neighbour's gate line, which runs past
                // the narrower Activ, and only their common band reaches the shared diffusion.
                Coord full_left = 0, full_right = 0;
                auto narrower = [&](const Finger& other, Coord other_x, Coord edge, Coord& full, bool to_left) {
                    const auto [o0, o1] = band(other);
                    full = edge;
                    if (o0 <= y0 && y1 <= o1) return;
                    full = to_left ? std::max(edge, other_x + gl / 2 + r.gat_d) : std::min(edge, other_x - gl / 2 - r.gat_d);
                    const Coord c0 = std::max(y0, o0), c1 = std::min(y1, o1);
                    const Rect common = to_left ? Rect{edge, c0, full, c1} : Rect{full, c0, edge, c1};
                    if (!common.empty()) add("Activ", common);
                };

                // left side
                Coord x_left;
                bool shared_left = false;
                if (i > 0) {
                    const int prev = row[i - 1];
                    const Finger& p = problem.fingers[prev];
                    const std::string prev_right = placement.flip[prev] ? p.source : p.drain;
                    shared_left = placement.column[prev] + 1 == col && prev_right == left;
                    if (shared_left) {
                        const Coord px = placement.gate_x[placement.column[prev]];
                        if (problem.uncontacted(left)) {
                            x_left = px + gl / 2;
                        } else {
                            const Coord x0 = shared_contact_x0(t, px, x);
                            x_left = x0 - r.cnt_c;
                            const auto [p0, p1] = band(p);
                            contacts.push_back({pmos, left, x0, std::max(y0, p0), std::min(y1, p1)});
                        }
                        narrower(p, px, x_left, full_left, true);
                    }
                }
                if (!shared_left) {
                    const Coord x0 = x - gl / 2 - r.cnt_f - r.cnt_a;
                    x_left = full_left = x0 - r.cnt_c;
                    contacts.push_back({pmos, left, x0, y0, y1});
                }

                // right side
                Coord x_right;
                bool shared_right = false;
                if (i + 1 < row.size()) {
                    const int next = row[i + 1];
                    const Finger& n = problem.fingers[next];
                    const std::string next_left = placement.flip[next] ? n.drain : n.source;
                    shared_right = placement.column[next] == col + 1 && next_left == right;
                    if (shared_right) {
                        const Coord nx = placement.gate_x[placement.column[next]];
                        x_right = problem.uncontacted(right) ? nx - gl / 2
                                                             : shared_contact_x0(t, x, nx) + r.cnt_a + r.cnt_c;
                        narrower(n, nx, x_right, full_right, false);
                    }
                }
                if (!shared_right) {
                    const Coord x0 = x + gl / 2 + r.cnt_f;
                    x_right = full_right = x0 + r.cnt_a + r.cnt_c;
                    contacts.push_back({pmos, right, x0, y0, y1});
                }
                add("Activ", {full_left, y0, full_right, y1});
            }
        }

        // GATES AND PADS
        std::vector<std::string> gate_nets(placement.columns());
        for (size_t f = 0; f < problem.fingers.size(); ++f) gate_nets[placement.column[f]] = problem.fingers[f].gate;
        const std::vector<Coord> pads = routed ? slide_pads(placement, gate_nets, contacts) : placement.pad_x;
        std::vector<Rect> polys;
        const Coord pad_y0 = t.contact_row_y - t.pad / 2, pad_y1 = t.contact_row_y + t.pad / 2;
        for (int c = 0; c < placement.columns(); ++c) {
            const std::string& net = gate_nets[c];
            const Coord x = placement.gate_x[c], pad_x = pads[c];
            const Rect line{x - gl / 2, column_nmos[c] ? t.nmos_activ_bottom - r.gat_c : pad_y0, x + gl / 2,
                            column_pmos[c] ? t.pmos_activ_top + r.gat_c : pad_y1};
            const Rect pad{pad_x - t.pad / 2, pad_y0, pad_x + t.pad / 2, pad_y1};
            if (pad.x0 < t.edge_gatpoly || pad.x1 > w - t.edge_gatpoly || line.x0 < t.edge_gatpoly ||
                line.x1 > w - t.edge_gatpoly)
                fail(src, "column " + std::to_string(c) + ": poly too near the cell side");
            for (size_t j = 0; j < polys.size(); ++j)
                if (gap(pad, polys[j]) < r.gat_b || gap(line, polys[j]) < r.gat_b)
                    fail(src, "column " + std::to_string(c) + ": poly closer than Gat.b to column " +
                                  std::to_string(j / 2));
            polys.push_back(line);
            polys.push_back(pad);
            add("GatPoly", line);
            add("GatPoly", pad);
            const Coord half = r.cnt_a / 2;
            const Rect contact{pad_x - half, t.contact_row_y - half, pad_x + half, t.contact_row_y + half};
            add("Cont", contact);
            gate_contacts.push_back({contact, net});
            gate_covers.push_back(routed ? Rect{contact.x0 - r.m1_c1, contact.y0, contact.x1 + r.m1_c1, contact.y1}
                                         : Rect{contact.x0, contact.y0 - r.m1_c1, contact.x1, contact.y1 + r.m1_c1});
        }

        // DIFFUSION CONTACTS AND STRAPS
        std::vector<bool> done(contacts.size());
        for (size_t i = 0; i < contacts.size(); ++i) {
            if (done[i] || contacts[i].pmos) continue;
            done[i] = true;
            const ContactColumn& n = contacts[i];
            const ContactColumn* p = nullptr;
            for (size_t j = 0; j < contacts.size(); ++j)
                if (!done[j] && contacts[j].pmos && contacts[j].x0 == n.x0 && contacts[j].net == n.net) {
                    p = &contacts[j];
                    done[j] = true;
                    break;
                }
            strap(n, p);
        }
        for (size_t j = 0; j < contacts.size(); ++j)
            if (!done[j]) strap(contacts[j], nullptr);

        // GATE CONTACT METAL
        // Routing lands on the track through the contact row, so a routed cell covers its gate contacts along
        // x. Unrouted, they are covered along y, the narrower way.
        for (size_t g = 0; g < gate_contacts.size(); ++g) {
            const auto& [contact, net] = gate_contacts[g];
            add("Metal1", gate_covers[g], net);
            stations.push_back({(contact.x0 + contact.x1) / 2, (contact.x1 - contact.x0) / 2 + r.m1_c1});
        }
        if (routed) wire();
    }

    // PAD POSITIONS
    // The model leaves each pad free within its rules, and z3 pushes it as far from its gate as it can. That
    // often puts the gate contact right beside a strap of another net, with pads on both sides along the
    // contact row, so the router cannot reach it. Each pad is slid along the contact row, within the same
    // rules, to the grid position that gives its contact the most ways out: up or down past the straps, or
    // a Via1 on a Metal2 track. Ties keep the position nearest to z3's.
    int exits(Coord pad_x, const std::string& net, const std::vector<ContactColumn>& contacts) const {
        const Rules& r = t.rules;
        const Coord cover = r.cnt_a / 2 + r.m1_c1;
        bool up = true, down = true;
        for (const ContactColumn& c : contacts) {
            if (c.net == net || c.net == power || c.net == ground) continue;
            if (past_signal_straps && !through_row(c, contacts)) continue;
            Rect strap{c.x0, 0, c.x0 + r.cnt_a, 1};
            widen(strap, c.net);
            if (strap.x1 + r.m1_b > pad_x - cover && pad_x + cover > strap.x0 - r.m1_b) (c.pmos ? up : down) = false;
        }
        // A Via1 landing on the track keeps M1.b from the covers of the pads 0.48 away on either side
        const Coord slack = pitches(t).pad_to_pad - cover - (r.v1_a / 2 + r.v1_c1) - r.m1_b;
        const Coord index = (pad_x - t.metal2_offset + t.metal2_pitch / 2) / t.metal2_pitch;
        const bool via = std::llabs(t.metal2_track(static_cast<int>(index)) - pad_x) <= slack;
        return up + down + via;
    }

    // An NMOS and a PMOS contact column of one net at one x, which a strap may join through the contact row
    static bool through_row(const ContactColumn& column, const std::vector<ContactColumn>& contacts) {
        for (const ContactColumn& other : contacts)
            if (other.pmos != column.pmos && other.x0 == column.x0 && other.net == column.net) return true;
        return false;
    }

    std::vector<Coord> slide_pads(const Placement& placement, const std::vector<std::string>& nets,
                                  const std::vector<ContactColumn>& contacts) const {
        const Pitches p = pitches(t);
        const int columns = placement.columns();
        struct Choice {
            Coord x;
            int reached, exits;  // pads with a way out, and ways out, up to here
            Coord moved;
            int from;
        };
        auto ahead = [](const Choice& a, const Choice& b) {
            if (a.reached != b.reached) return a.reached > b.reached;
            if (a.exits != b.exits) return a.exits > b.exits;
            return a.moved < b.moved;
        };
        std::vector<std::vector<Choice>> table(columns);
        for (int c = 0; c < columns; ++c) {
            const Coord gate = placement.gate_x[c];
            for (Coord x = floor_to(gate - p.pad_offset, t.grid); x <= gate + p.pad_offset; x += t.grid) {
                if (x < gate - p.pad_offset || x < p.pad_edge || x > cell.width - p.pad_edge) continue;
                bool clear = true;
                for (int d = 0; d < columns; ++d)
                    if (d != c && std::llabs(x - placement.gate_x[d]) < p.pad_to_line) clear = false;
                if (!clear) continue;
                const int ways = exits(x, nets[c], contacts);
                Choice best{x, -1, 0, 0, -1};
                if (c == 0) {
                    best = {x, ways > 0, ways, std::llabs(x - placement.pad_x[c]), -1};
                } else {
                    for (size_t k = 0; k < table[c - 1].size(); ++k) {
                        const Choice& before = table[c - 1][k];
                        if (x - before.x < p.pad_to_pad) continue;
                        const Choice next{x, before.reached + (ways > 0), before.exits + ways,
                                          before.moved + std::llabs(x - placement.pad_x[c]), static_cast<int>(k)};
                        if (best.reached < 0 || ahead(next, best)) best = next;
                    }
                    if (best.reached < 0) continue;
                }
                table[c].push_back(best);
            }
            if (table[c].empty()) return placement.pad_x;
        }
        int at = 0;
        for (size_t k = 1; k < table.back().size(); ++k)
            if (ahead(table.back()[k], table.back()[at])) at = static_cast<int>(k);
        std::vector<Coord> pads(columns);
        for (int c = columns - 1; c >= 0; --c) {
            pads[c] = table[c][at].x;
            at = table[c][at].from;
        }
        return pads;
    }

    // Metal1 limits of a strap: the rails, and the Via1 landings on the contact row
    Coord rail_top() const { return t.rail_width / 2; }
    Coord row_low() const { return t.contact_row_y - via_side(t) - t.rules.m1_b; }
    Coord row_high() const { return t.contact_row_y + via_side(t) + t.rules.m1_b; }

    bool crowds_a_pad(const Rect& box, const std::string& net) const {
        return pix::crowds_a_pad(box, net, gate_contacts, gate_covers, t.rules.m1_b);
    }

    void reach_track(Rect& box) const { pix::reach_track(box, t.metal1_tracks, via_side(t)); }

    // The contact a signal strap keeps: centred on the track of its row nearest the rail, and inside the
    // diffusion and M1.b from the rail. None where no track allows it, and then the strap stays whole.
    std::optional<Span> kept_contact(const ContactColumn& c) const {
        const Rules& r = t.rules;
        const Coord lo = std::max(c.band0 + r.cnt_c, c.pmos ? row_high() : rail_top() + r.m1_b);
        const Coord hi = std::min(c.band1 - r.cnt_c, c.pmos ? cell.height - rail_top() - r.m1_b : row_low());
        const Coord y = c.pmos ? t.metal1_tracks.back() : t.metal1_tracks.front();
        Coord y0 = floor_to(y - r.cnt_a / 2, t.grid);
        y0 = std::max(y0, lo);
        y0 = std::min(y0, hi - r.cnt_a);
        if (y0 < lo || y0 > y || y0 + r.cnt_a < y) return std::nullopt;
        return Span{y0, y0 + r.cnt_a};
    }

    // One strap over an NMOS contact column, joined through the contact row to a PMOS one of the same
    // net at the same x, or over a PMOS column alone. Redrawn after routing (`routed` not empty), a strap
    // that is not joined gives up the contacts farthest from the rail where metal of other nets crosses it.
    void strap(const ContactColumn& first, const ContactColumn* joined, const std::vector<Shape>& routed = {}) {
        const Rules& r = t.rules;
        const Coord h = cell.height;
        const Coord x0 = first.x0, x1 = x0 + r.cnt_a;
        const size_t start = cell.shapes.size();
        constexpr Coord open = unbounded;
        auto limits = [&](const ContactColumn& c, bool through) {
            if (!c.pmos) return std::make_pair(c.net == ground ? -open : rail_top() + r.m1_b, through ? open : row_low());
            return std::make_pair(through ? -open : row_high(), c.net == power ? open : h - rail_top() - r.m1_b);
        };
        auto stack = [&](const ContactColumn& c, Coord lo, Coord hi) {
            for (const Shape& o : routed) {
                if (o.layer != "Metal1" || o.net == c.net || o.box.x0 >= x1 + r.m1_b || o.box.x1 <= x0 - r.m1_b) continue;
                if (!c.pmos) hi = std::min(hi, o.box.y0 - r.m1_b);
                if (c.pmos) lo = std::max(lo, o.box.y1 + r.m1_b);
            }
            return contact_stack(std::max(c.band0 + r.cnt_c, lo + r.m1_c1), std::min(c.band1 - r.cnt_c, hi - r.m1_c1), r,
                                 t.grid);
        };
        const auto [lo1, hi1] = limits(first, joined != nullptr);
        std::vector<Span> spans1 = stack(first, lo1, hi1);

        // A signal strap that routing crosses keeps one contact on the track nearest the rail, covered along x
        // with no Metal1 past it along y, so that it blocks that track alone
        const bool alone = !routed.empty() && first.net != power && first.net != ground;
        if (alone) spans1 = {kept_spans.at({x0, first.pmos})};
        if (spans1.empty()) throw Rejected("the " + first.net + " diffusion at x " + std::to_string(x0) + " has no room for a contact");
        for (const auto& [y0, y1] : spans1) add("Cont", {x0, y0, x1, y1});
        Coord bottom = spans1.front().first - r.m1_c1, top = spans1.back().second + r.m1_c1;
        if (joined) {
            const auto [lo2, hi2] = limits(*joined, true);
            const auto spans2 = stack(*joined, lo2, hi2);
            if (spans2.empty()) throw Rejected("the " + joined->net + " diffusion at x " + std::to_string(x0) + " has no room for a contact");
            for (const auto& [y0, y1] : spans2) add("Cont", {x0, y0, x1, y1});
            top = spans2.back().second + r.m1_c1;
        }
        Rect box = alone ? Rect{x0 - r.m1_c1, spans1.front().first, x1 + r.m1_c1, spans1.front().second}
                         : Rect{x0, bottom, x1, top};
        if (first.net == ground) box.y0 = 0;
        if (first.net == power) box.y1 = h;
        widen(box, first.net);
        if (joined && crowds_a_pad(box, first.net)) {
            cell.shapes.resize(start);
            strap(first, nullptr, routed);
            strap(*joined, nullptr, routed);
            return;
        }
        if (routed_cell && !alone && first.net != ground && first.net != power) reach_track(box);
        add("Metal1", box, first.net);
        if (!routed.empty()) return;
        stations.push_back({x0 + r.cnt_a / 2, r.cnt_a / 2});
        if (joined) return;

        // The part nearest the rail is kept whatever the routing does
        const bool supply = first.net == ground || first.net == power;
        const Coord reach = r.cnt_c + r.cnt_a + r.m1_c1;
        Rect core = first.pmos ? Rect{x0, first.band1 - reach, x1, h} : Rect{x0, 0, x1, first.band0 + reach};
        if (!supply) {
            const std::optional<Span> kept = kept_contact(first);
            if (!kept) return;
            kept_spans[{x0, first.pmos}] = *kept;
            core = {x0 - r.m1_c1, kept->first, x1 + r.m1_c1, kept->second};
            widen(core, first.net);
        }
        soft_straps.push_back({first, start, cell.shapes.size(), core, box});
    }

    struct SoftStrap {
        ContactColumn column;
        size_t begin, end;  // its contacts and Metal1 in cell.shapes
        Rect core, full;
    };
    std::vector<SoftStrap> soft_straps;
    std::map<std::pair<Coord, bool>, Span> kept_spans;  // of each signal strap, by x and row

    void wire() {
        RouteProblem job;
        job.cell = cell.name;
        job.width = cell.width;
        std::set<size_t> straps;
        for (const SoftStrap& s : soft_straps) {
            for (size_t i = s.begin; i < s.end; ++i) straps.insert(i);
            job.fixed.push_back({"Metal1", s.core, s.column.net});
            job.soft.push_back({"Metal1", s.full, s.column.net});
        }
        for (size_t i = 0; i < cell.shapes.size(); ++i)
            if (cell.shapes[i].layer == "Metal1" && !straps.count(i)) job.fixed.push_back(cell.shapes[i]);
        job.stations = stations;
        for (const Pin& pin : cell.pins)
            if (pin.use == "SIGNAL") job.signals.push_back(pin.name);
        job.supplies = {power, ground};
        try {
            const RouteResult result = route(t, job);
            for (const Shape& shape : result.shapes) {
                if (shape.layer == "Metal2") ++metal2_shapes;
                if (shape.layer != "Via1") wiring += shape.box.width() * shape.box.height();
            }

            // SUPPLY STRAPS CUT BACK
            std::set<size_t> drop;
            for (const SoftStrap& s : soft_straps) {
                bool crossed = false;
                for (const Shape& o : result.shapes)
                    if (o.layer == "Metal1" && o.net != s.column.net && gap(o.box, s.full) < t.rules.m1_b) crossed = true;
                if (!crossed) continue;
                for (size_t i = s.begin; i < s.end; ++i) drop.insert(i);
                strap(s.column, nullptr, result.shapes);
            }
            std::vector<Shape> kept;
            for (size_t i = 0; i < cell.shapes.size(); ++i)
                if (!drop.count(i)) kept.push_back(cell.shapes[i]);
            cell.shapes = kept;
            cell.shapes.insert(cell.shapes.end(), result.shapes.begin(), result.shapes.end());
            fill_area("Metal1", t.rules.m1_d);
            fill_area("Metal2", t.rules.m2_d);
            check_spacing(t, cell.name, cell.shapes);
        } catch (const RouteError& error) {
            throw Rejected(error.what());
        }
    }

    // LEAST AREA
    // A piece of one net's metal below M1.d or M2.d (a gate contact cover with a Via1 landing, or one hop of
    // Metal2) is lengthened along its wire, Metal1 along x and Metal2 along y, by the fewest grid steps that
    // keep the space rule to other nets and Metal1 off the cell sides.
    void fill_area(const std::string& layer, long long least) {
        const bool metal1 = layer == "Metal1";
        const Coord space = metal1 ? t.rules.m1_b : t.rules.m2_b;
        std::vector<size_t> mine;
        for (size_t i = 0; i < cell.shapes.size(); ++i)
            if (cell.shapes[i].layer == layer && !cell.shapes[i].net.empty() && cell.shapes[i].net != power &&
                cell.shapes[i].net != ground)
                mine.push_back(i);
        Pieces touching(mine.size());
        for (size_t i = 0; i < mine.size(); ++i)
            for (size_t j = i + 1; j < mine.size(); ++j) {
                const Shape &a = cell.shapes[mine[i]], &b = cell.shapes[mine[j]];
                if (a.net == b.net && gap(a.box, b.box) == 0) touching.join(i, j);
            }
        std::map<size_t, std::vector<size_t>> pieces;
        for (size_t i = 0; i < mine.size(); ++i) pieces[touching.root(i)].push_back(mine[i]);

        for (const auto& [key, members] : pieces) {
            std::vector<Rect> boxes;
            for (size_t i : members) boxes.push_back(cell.shapes[i].box);
            if (union_area(boxes) >= least) continue;
            const std::string& net = cell.shapes[members.front()].net;
            auto clear = [&](const Rect& box) {
                if (metal1 && (box.x0 < t.edge_metal1 || box.x1 > cell.width - t.edge_metal1)) return false;
                if (!metal1 && (box.y0 < 0 || box.y1 > cell.height)) return false;
                for (const Shape& other : cell.shapes)
                    if (other.layer == layer && other.net != net && gap(box, other.box) < static_cast<double>(space))
                        return false;
                return true;
            };

            // The fewest steps over every box and both directions
            int best_box = -1, best_side = 0;
            Coord best_steps = 0;
            const Coord most = cell.width / t.grid;
            for (size_t k = 0; k < boxes.size(); ++k) {
                if (metal1 && boxes[k].height() > 2 * via_side(t)) continue;
                if (!metal1 && boxes[k].width() > 2 * via_side(t)) continue;
                for (int side : {-1, 1})
                    for (Coord steps = 1; steps <= most && (best_box < 0 || steps < best_steps); ++steps) {
                        Rect grown = boxes[k];
                        const Coord by = steps * t.grid;
                        if (metal1) (side < 0 ? grown.x0 : grown.x1) += side * by;
                        else (side < 0 ? grown.y0 : grown.y1) += side * by;
                        if (!clear(grown)) break;
                        std::vector<Rect> trial = boxes;
                        trial[k] = grown;
                        if (union_area(trial) < least) continue;
                        best_box = static_cast<int>(k), best_side = side, best_steps = steps;
                        break;
                    }
            }
            if (best_box < 0)
                throw Rejected(layer + " of net " + net + " is below its least area with no room to grow");
            Rect& box = cell.shapes[members[best_box]].box;
            const Coord by = best_steps * t.grid;
            if (metal1) (best_side < 0 ? box.x0 : box.x1) += best_side * by;
            else (best_side < 0 ? box.y0 : box.y1) += best_side * by;
        }
    }

    // A signal strap takes in the Via1 landing of the nearest Metal2 track, where that track runs over it
    void widen(Rect& box, const std::string& net) const {
        if (net == power || net == ground) return;
        const Coord landing = via_side(t);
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
            if (metal.empty()) throw Rejected("pin " + pin.name + " has no Metal1");
            for (const Rect& box : metal) add("Metal1.pin", box, pin.name);
            for (size_t i = 0, n = cell.shapes.size(); i < n; ++i)
                if (cell.shapes[i].layer == "Metal2" && cell.shapes[i].net == pin.name)
                    add("Metal2.pin", cell.shapes[i].box, pin.name);
            pin.access = access_points(cell, t, pin.name);
            if (static_cast<int>(pin.access.size()) < t.min_access_points)
                throw Rejected("pin " + pin.name + " has " + std::to_string(pin.access.size()) +
                               " Metal2 access points, fewer than " + std::to_string(t.min_access_points));
            cell.labels.push_back({"Metal1.text", pin.name, pin.access.front().x, pin.access.front().y});
        }
    }
};


Builder start(const Template& tmpl, const Subckt& schematic, const CellSource& source, Coord width) {
    Builder b(tmpl, schematic, source);
    b.cell.name = source.name;
    b.cell.site = tmpl.site_name;
    b.cell.lef_class = source.kind == "tap" ? "CORE WELLTAP" : "CORE";
    b.cell.width = width;
    b.cell.height = tmpl.height;
    b.ports();
    b.frame();
    return b;
}

PlacementProblem logic_problem(const Template& tmpl, const Subckt& schematic, const CellSource& source) {
    if (source.kind != "logic") fail(source, "cell.kind must be logic for a placed cell");
    if (source.name != schematic.name) fail(source, "cell " + source.name + " but the schematic holds " + schematic.name);
    try {
        return build_problem(tmpl, schematic);
    } catch (const DeviceError& error) {
        throw LayoutError(error.what());
    } catch (const PlaceError& error) {
        fail(source, error.what());
    }
}

}  // namespace

bool crowds_a_pad(const Rect& strap, const std::string& net,
                  const std::vector<std::pair<Rect, std::string>>& gate_contacts, const std::vector<Rect>& covers,
                  Coord space) {
    for (size_t g = 0; g < covers.size(); ++g)
        if (gate_contacts[g].second != net && gap(strap, covers[g]) < static_cast<double>(space)) return true;
    return false;
}

void reach_track(Rect& box, const std::vector<Coord>& tracks, Coord half) {
    Coord best = 0, best_distance = unbounded;
    for (Coord y : tracks) {
        if (box.y0 <= y && y <= box.y1) return;
        const Coord distance = y < box.y0 ? box.y0 - y : y - box.y1;
        if (distance < best_distance) best = y, best_distance = distance;
    }
    if (best_distance == unbounded) return;
    if (best < box.y0) box.y0 = best - half;
    else box.y1 = best + half;
}

void on_grid(const CellLayout& cell, Coord grid) {
    auto off = [grid](Coord v) { return v % grid != 0; };
    for (const Shape& shape : cell.shapes) {
        const Rect& b = shape.box;
        if (off(b.x0) || off(b.y0) || off(b.x1) || off(b.y1))
            throw LayoutError(cell.name + ": " + shape.layer + " box (" + std::to_string(b.x0) + ", " + std::to_string(b.y0) +
                              ", " + std::to_string(b.x1) + ", " + std::to_string(b.y1) + ") nm is off the " +
                              std::to_string(grid) + " nm grid");
    }
    for (const Label& label : cell.labels)
        if (off(label.x) || off(label.y))
            throw LayoutError(cell.name + ": label " + label.text + " at (" + std::to_string(label.x) + ", " +
                              std::to_string(label.y) + ") nm is off the " + std::to_string(grid) + " nm grid");
}

CellLayout build_layout(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                        GenerationReport* report) {
    if (source.kind == "tap") {
        Builder b = start(tmpl, schematic, source, source.sites * tmpl.site_width);
        if (!schematic.devices.empty()) fail(source, "a tap cell holds no devices");
        b.tap();
        try {
            b.pins_and_labels();
        } catch (const Rejected& error) {
            fail(source, error.what());
        }
        on_grid(b.cell, tmpl.grid);
        return b.cell;
    }
    const PlacementProblem problem = logic_problem(tmpl, schematic, source);
    Placer placer(tmpl, problem);
    GenerationReport local;
    GenerationReport& out = report ? *report : local;
    out.minimum_sites = placer.minimum().sites;

    // ROUTED PLACEMENTS
    std::vector<std::string> reasons;
    for (int sites = out.minimum_sites; sites <= out.minimum_sites + tmpl.placer.extra_sites; ++sites) {
        // Past the least width, the added sites go between the columns, where the wiring needs them, and
        // series nets kept in one diffusion come first
        const std::vector<Placement> placements =
            placer.placements(sites, tmpl.placer.candidates, sites > out.minimum_sites);
        std::vector<CellLayout> routed;
        std::vector<AccessScore> scores;
        std::vector<int> index;
        for (size_t k = 0; k < placements.size(); ++k) {
            // The pads are slid first to keep clear of every strap of another net. A placement that does not
            // route that way is drawn again with the pads free to sit beside signal straps, which routing can
            // cut back. Neither way routes every case of the routing suite that the other does.
            std::optional<Builder> drawn;
            std::string why;
            for (bool past : {false, true}) {
                Builder b = start(tmpl, schematic, source, sites * tmpl.site_width);
                b.past_signal_straps = past;
                try {
                    b.logic(problem, placements[k], true);
                    b.pins_and_labels();
                    drawn.emplace(std::move(b));
                    break;
                } catch (const Rejected& error) {
                    if (why.empty()) why = error.what();
                }
            }
            if (!drawn) {
                // The first failure of each width is enough to show why
                if (reasons.size() < static_cast<size_t>(sites - out.minimum_sites + 1))
                    reasons.push_back("placement " + std::to_string(k + 1) + " of " + std::to_string(sites) +
                                      " sites: " + why);
                continue;
            }
            const Builder& b = *drawn;
            AccessScore score{std::numeric_limits<int>::max(), 0};
            for (const Pin& pin : b.cell.pins)
                if (pin.use == "SIGNAL") {
                    score.worst = std::min(score.worst, static_cast<int>(pin.access.size()));
                    score.total += static_cast<int>(pin.access.size());
                }
            score.metal2 = b.metal2_shapes;
            score.wiring = b.wiring;
            routed.push_back(b.cell);
            scores.push_back(score);
            index.push_back(static_cast<int>(k) + 1);
            if (b.metal2_shapes) ++out.metal2;
        }
        if (routed.empty()) continue;
        const size_t best = keep_best(scores);
        out.sites = sites;
        out.placements = static_cast<int>(placements.size());
        out.routed = static_cast<int>(routed.size());
        out.chosen = index[best];
        out.rlimit = placer.rlimit_used();
        if (source.sites && source.sites != sites)
            fail(source, "comes out in " + std::to_string(sites) + " sites, the cell source gives " +
                             std::to_string(source.sites));
        on_grid(routed[best], tmpl.grid);
        return routed[best];
    }

    std::string why = reasons.empty() ? "z3 found none" : reasons.front();
    for (size_t k = 1; k < reasons.size(); ++k) why += "; " + reasons[k];
    fail(source, "no placement of " + std::to_string(out.minimum_sites) + " to " +
                     std::to_string(out.minimum_sites + tmpl.placer.extra_sites) + " sites routes: " + why);
}

CellLayout build_placement(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                           GenerationReport* report) {
    const PlacementProblem problem = logic_problem(tmpl, schematic, source);
    Placer placer(tmpl, problem);
    const int sites = placer.minimum().sites;
    const std::vector<Placement> placements = placer.placements(sites, 1);
    if (placements.empty()) fail(source, "z3 found no placement at its own least width");
    Builder b = start(tmpl, schematic, source, sites * tmpl.site_width);
    try {
        b.logic(problem, placements.front(), false);
    } catch (const Rejected& error) {
        fail(source, error.what());
    }
    on_grid(b.cell, tmpl.grid);
    if (report) {
        report->minimum_sites = report->sites = sites;
        report->rlimit = placer.rlimit_used();
        report->placements = report->chosen = 1;
    }
    return b.cell;
}

}  // namespace pix
