#include "route.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

// GCC 12 reports a false -Wmaybe-uninitialized inside Boost Graph's edge iterators once they are inlined
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wmaybe-uninitialized"
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#pragma GCC diagnostic pop

#include "access.hpp"

namespace pix {

bool better(const AccessScore& a, const AccessScore& b) {
    if (a.worst != b.worst) return a.worst > b.worst;
    if (a.metal2 != b.metal2) return a.metal2 < b.metal2;
    if (a.total != b.total) return a.total > b.total;
    return a.wiring < b.wiring;
}

bool access_step_kept(const std::map<std::string, int>& before, const std::map<std::string, int>& after,
                      const std::string& pin, int least) {
    if (before.size() != after.size() || !before.count(pin))
        throw std::invalid_argument("access_step_kept: the counts do not name the same pins");
    for (const auto& [name, count] : before) {
        const auto found = after.find(name);
        if (found == after.end())
            throw std::invalid_argument("access_step_kept: no count after the step for pin " + name);
        if (name == pin ? found->second <= count : found->second < std::min(count, least)) return false;
    }
    return true;
}

size_t keep_best(const std::vector<AccessScore>& scores) {
    if (scores.empty()) throw std::invalid_argument("keep_best: no scores");
    size_t best = 0;
    for (size_t i = 1; i < scores.size(); ++i)
        if (better(scores[i], scores[best])) best = i;
    return best;
}

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, long long>>;
using Vertex = Graph::vertex_descriptor;

constexpr long long blocked = 1LL << 50;

enum class Kind { metal1_node, metal2_node, metal1_along, metal1_across, metal2_across, via };

// A grid vertex or edge with the metal it draws. Vertices come first, so a vertex's element is its index.
struct Element {
    Kind kind;
    std::vector<Shape> shapes;  // without a net
    long long base = 0;
    int from = -1, to = -1;     // vertices of an edge
};

struct Arc {
    Graph::edge_descriptor edge;
    int element;  // -1 for an arc from the search source
    int target;   // grid vertex
    bool bend;    // turns between along and across the tracks
};

// Each grid vertex has two search states, entered along the tracks or across them
constexpr int headings = 2;
constexpr int along = 0, across = 1;

Coord spacing(const Template& t, const std::string& layer) {
    if (layer == "Metal1") return t.rules.m1_b;
    if (layer == "Metal2") return t.rules.m2_b;
    return t.rules.v1_b;
}

bool too_close(const Template& t, const Shape& a, const Shape& b) {
    return a.layer == b.layer && gap(a.box, b.box) < static_cast<double>(spacing(t, a.layer));
}

// The space between two rectangles that do not touch: across the gap where their projections overlap,
// and the corner between them where they do not
Rect between(const Rect& a, const Rect& b) {
    auto span = [](Coord a0, Coord a1, Coord b0, Coord b1) {
        if (a1 < b0) return std::make_pair(a1, b0);
        if (b1 < a0) return std::make_pair(b1, a0);
        return std::make_pair(std::max(a0, b0), std::min(a1, b1));
    };
    const auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
    const auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
    return {x0, y0, x1, y1};
}

// Two pieces of one net closer than the space rule leave a notch, unless other metal of the net fills
// the space between them
bool notch(const Template& t, const Shape& a, const Shape& b, const std::vector<Rect>& net_metal) {
    const double g = gap(a.box, b.box);
    if (g == 0 || g >= static_cast<double>(spacing(t, a.layer))) return false;
    return !covered(between(a.box, b.box), net_metal);
}

// MERGED METAL
// Edges of the union of one net's rectangles that face each other across empty space, closer than the space
// rule, are a notch. Edges that meet at a corner never face each other, and a space that other metal of the
// net fills is no notch. Edges whose ends meet corner to corner in line count as a notch of no width.
struct Edge {
    Coord at, lo, hi;  // line, then its extent along the line
};

bool facing(const std::vector<Edge>& low, const std::vector<Edge>& high, bool horizontal, Coord space,
            const std::vector<Rect>& boxes, Rect& found) {
    for (const Edge& a : low)
        for (const Edge& b : high) {
            if (b.at < a.at) continue;
            const Coord apart = std::max<Coord>({0, b.lo - a.hi, a.lo - b.hi});
            if (std::hypot(static_cast<double>(apart), static_cast<double>(b.at - a.at)) >= static_cast<double>(space))
                continue;
            Coord lo = std::max(a.lo, b.lo), hi = std::min(a.hi, b.hi);
            if (b.lo > a.hi) lo = a.hi, hi = b.lo;
            if (a.lo > b.hi) lo = b.hi, hi = a.lo;
            const Rect between = horizontal ? Rect{lo, a.at, hi, b.at} : Rect{a.at, lo, b.at, hi};
            if (!between.empty() && covered(between, boxes)) continue;
            found = between;
            return true;
        }
    return false;
}

bool notch_in(const std::vector<Rect>& boxes, Coord space, Rect& found) {
    if (boxes.empty()) return false;
    std::vector<Coord> xs, ys;
    for (const Rect& b : boxes) {
        xs.insert(xs.end(), {b.x0, b.x1});
        ys.insert(ys.end(), {b.y0, b.y1});
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    const long columns = static_cast<long>(xs.size()) - 1, rows = static_cast<long>(ys.size()) - 1;

    // FILLED CELLS
    std::vector<char> filled(static_cast<size_t>(std::max(0L, columns * rows)));
    auto index = [](const std::vector<Coord>& axis, Coord value) {
        return static_cast<long>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
    };
    for (const Rect& b : boxes)
        for (long i = index(xs, b.x0); i < index(xs, b.x1); ++i)
            for (long j = index(ys, b.y0); j < index(ys, b.y1); ++j) filled[i * rows + j] = 1;
    auto at = [&](long i, long j) { return i >= 0 && j >= 0 && i < columns && j < rows && filled[i * rows + j]; };

    // BOUNDARY EDGES
    // up: metal below, down: metal above, right: metal to the left, left: metal to the right
    std::vector<Edge> up, down, right, left;
    auto collect = [](std::vector<Edge>& out, bool on, Coord line, Coord lo, Coord hi) {
        if (!on) return;
        if (!out.empty() && out.back().at == line && out.back().hi == lo)
            out.back().hi = hi;
        else
            out.push_back({line, lo, hi});
    };
    for (long j = 0; j <= rows; ++j)
        for (long i = 0; i < columns; ++i) {
            const bool below = at(i, j - 1), above = at(i, j);
            collect(up, below && !above, ys[j], xs[i], xs[i + 1]);
            collect(down, above && !below, ys[j], xs[i], xs[i + 1]);
        }
    for (long i = 0; i <= columns; ++i)
        for (long j = 0; j < rows; ++j) {
            const bool before = at(i - 1, j), after = at(i, j);
            collect(right, before && !after, xs[i], ys[j], ys[j + 1]);
            collect(left, after && !before, xs[i], ys[j], ys[j + 1]);
        }
    return facing(up, down, true, space, boxes, found) || facing(right, left, false, space, boxes, found);
}

struct Router {
    const Template& t;
    const RouteProblem& p;

    // GRID
    std::vector<Coord> xs, caps;
    std::vector<bool> on_metal2;
    int vertices = 0;
    std::map<std::tuple<int, int, int>, int> vertex_at;  // (metal, track, station)
    std::vector<Element> elements;
    std::map<std::pair<int, int>, int> edge_between;
    std::vector<std::vector<int>> conflicts;

    Graph graph;
    Vertex source = 0;
    std::vector<Arc> arcs;

    // NETS
    std::vector<std::string> nets;                  // every net with fixed Metal1, supplies excepted
    std::vector<std::vector<std::vector<int>>> groups;  // per net, the vertices on each fixed piece
    std::vector<std::vector<bool>> legal;           // per net and element
    std::vector<std::vector<bool>> trims;           // per net and element, cuts back a supply strap
    std::vector<std::vector<int>> terminals;        // per net, access crossings taken from other nets
    std::vector<std::set<int>> used;                // per net
    std::vector<std::vector<int>> users;            // per element, nets
    std::vector<long long> history;

    Router(const Template& tmpl, const RouteProblem& problem) : t(tmpl), p(problem) {}

    [[noreturn]] void fail(const std::string& what) const { throw RouteError(p.cell + ": " + what); }

    Coord cap(int s) const { return caps[s]; }
    Coord side(int s) const { return on_metal2[s] ? t.rules.v1_a / 2 + t.rules.v1_c : t.rules.m1_a / 2; }

    int add_vertex(int metal, int track, int s, std::vector<Shape> shapes) {
        const int id = static_cast<int>(elements.size());
        elements.push_back({metal == 1 ? Kind::metal1_node : Kind::metal2_node, std::move(shapes), 0, -1, -1});
        vertex_at[{metal, track, s}] = id;
        return id;
    }

    void add_edge(Kind kind, int from, int to, std::vector<Shape> shapes, long long base) {
        edge_between[{from, to}] = edge_between[{to, from}] = static_cast<int>(elements.size());
        elements.push_back({kind, std::move(shapes), base, from, to});
    }

    void build_grid() {
        const Rules& r = t.rules;
        const Coord half = t.rules.v1_a / 2 + t.rules.v1_c;  // Metal1 wire half width, a via landing's side

        // STATIONS
        std::map<Coord, std::pair<bool, Coord>> stations;
        for (int i = 0; t.metal2_track(i) < p.width; ++i) stations[t.metal2_track(i)] = {true, r.v1_a / 2 + r.v1_c1};
        for (const Station& station : p.stations) {
            if (station.x <= 0 || station.x >= p.width) fail("a station lies outside the cell");
            auto& [metal2, reach] = stations[station.x];
            reach = std::max(reach, station.cap);
        }
        for (const auto& [x, station] : stations) {
            xs.push_back(x);
            on_metal2.push_back(station.first);
            caps.push_back(station.second);
        }
        const int count = static_cast<int>(xs.size()), tracks = static_cast<int>(t.metal1_tracks.size());

        // VERTICES
        for (int k = 0; k < tracks; ++k)
            for (int s = 0; s < count; ++s) {
                const Coord x = xs[s], y = t.metal1_tracks[k];
                add_vertex(1, k, s, {{"Metal1", {x - cap(s), y - half, x + cap(s), y + half}, ""}});
            }
        const Coord m2_side = r.v1_a / 2 + r.m2_c, m2_end = r.v1_a / 2 + r.m2_c1;
        for (int k = 0; k < tracks; ++k)
            for (int s = 0; s < count; ++s)
                if (on_metal2[s]) {
                    const Coord x = xs[s], y = t.metal1_tracks[k];
                    add_vertex(2, k, s, {{"Metal2", {x - m2_side, y - m2_end, x + m2_side, y + m2_end}, ""}});
                }
        vertices = static_cast<int>(elements.size());

        // EDGES
        for (int k = 0; k < tracks; ++k) {
            const Coord y = t.metal1_tracks[k];
            for (int s = 0; s + 1 < count; ++s)
                add_edge(Kind::metal1_along, vertex_at[{1, k, s}], vertex_at[{1, k, s + 1}],
                         {{"Metal1", {xs[s], y - half, xs[s + 1], y + half}, ""}}, xs[s + 1] - xs[s]);
        }
        for (int k = 0; k + 1 < tracks; ++k) {
            const Coord y0 = t.metal1_tracks[k], y1 = t.metal1_tracks[k + 1];
            for (int s = 0; s < count; ++s) {
                add_edge(Kind::metal1_across, vertex_at[{1, k, s}], vertex_at[{1, k + 1, s}],
                         {{"Metal1", {xs[s] - side(s), y0, xs[s] + side(s), y1}, ""}}, y1 - y0);
                if (on_metal2[s])
                    add_edge(Kind::metal2_across, vertex_at[{2, k, s}], vertex_at[{2, k + 1, s}],
                             {{"Metal2", {xs[s] - m2_side, y0, xs[s] + m2_side, y1}, ""}},
                             (y1 - y0) * t.router.metal2_cost);
            }
        }
        const Coord cut = r.v1_a / 2;
        for (int k = 0; k < tracks; ++k)
            for (int s = 0; s < count; ++s)
                if (on_metal2[s]) {
                    const Coord x = xs[s], y = t.metal1_tracks[k];
                    add_edge(Kind::via, vertex_at[{1, k, s}], vertex_at[{2, k, s}],
                             {{"Via1", {x - cut, y - cut, x + cut, y + cut}, ""}}, t.router.via_cost);
                }

        // CONFLICTS
        conflicts.assign(elements.size(), {});
        for (size_t a = 0; a < elements.size(); ++a)
            for (size_t b = a; b < elements.size(); ++b) {
                bool close = false;
                for (const Shape& sa : elements[a].shapes)
                    for (const Shape& sb : elements[b].shapes) close = close || too_close(t, sa, sb);
                if (!close) continue;
                conflicts[a].push_back(static_cast<int>(b));
                if (a != b) conflicts[b].push_back(static_cast<int>(a));
            }

        // SEARCH GRAPH
        graph = Graph(headings * vertices + 1);
        source = static_cast<Vertex>(headings * vertices);
        for (size_t e = static_cast<size_t>(vertices); e < elements.size(); ++e) {
            const Element& el = elements[e];
            const int heading = el.kind == Kind::metal1_along ? along : across;
            for (int come = 0; come < headings; ++come) {
                const int go = el.kind == Kind::via ? come : heading;
                arcs.push_back({boost::add_edge(state(el.from, come), state(el.to, go), graph).first,
                                static_cast<int>(e), el.to, come != go});
                arcs.push_back({boost::add_edge(state(el.to, come), state(el.from, go), graph).first,
                                static_cast<int>(e), el.from, come != go});
            }
        }
        for (int v = 0; v < vertices; ++v)
            for (int heading = 0; heading < headings; ++heading)
                arcs.push_back({boost::add_edge(source, state(v, heading), graph).first, -1, v, false});
    }

    static Vertex state(int v, int heading) { return static_cast<Vertex>(headings * v + heading); }

    // NETS AND TERMINALS
    void build_nets() {
        std::set<std::string> supplies(p.supplies.begin(), p.supplies.end());
        for (const Shape& s : p.fixed)
            if (s.layer == "Metal1" && !s.net.empty() && !supplies.count(s.net) &&
                std::find(nets.begin(), nets.end(), s.net) == nets.end())
                nets.push_back(s.net);
        for (const std::string& pin : p.signals)
            if (std::find(nets.begin(), nets.end(), pin) == nets.end()) fail("pin " + pin + " has no Metal1");

        legal.assign(nets.size(), std::vector<bool>(elements.size(), true));
        for (size_t n = 0; n < nets.size(); ++n)
            for (size_t e = 0; e < elements.size(); ++e) {
                bool ok = true;
                for (const Shape& shape : elements[e].shapes) {
                    if (shape.layer == "Metal1" &&
                        (shape.box.x0 < t.edge_metal1 || shape.box.x1 > p.width - t.edge_metal1))
                        ok = false;
                    for (const Shape& fixed : p.fixed)
                        if (fixed.net != nets[n] && too_close(t, shape, fixed)) ok = false;
                }
                legal[n][e] = ok;
            }
        trims.assign(nets.size(), std::vector<bool>(elements.size(), false));
        for (size_t n = 0; n < nets.size(); ++n)
            for (size_t e = 0; e < elements.size(); ++e)
                for (const Shape& shape : elements[e].shapes)
                    for (const Shape& soft : p.soft)
                        if (soft.net != nets[n] && too_close(t, shape, soft)) trims[n][e] = true;

        // Pieces of one net that touch are one terminal.
        for (size_t n = 0; n < nets.size(); ++n) {
            std::vector<const Shape*> own;
            for (const Shape& s : p.fixed)
                if (s.layer == "Metal1" && s.net == nets[n]) own.push_back(&s);
            Pieces touching(own.size());
            for (size_t i = 0; i < own.size(); ++i)
                for (size_t j = i + 1; j < own.size(); ++j)
                    if (gap(own[i]->box, own[j]->box) == 0) touching.join(i, j);
            std::map<size_t, std::vector<int>> pieces;
            for (size_t i = 0; i < own.size(); ++i) pieces[touching.root(i)];
            // A grid point on a piece is a terminal of it
            for (const auto& [key, v] : vertex_at) {
                if (std::get<0>(key) != 1 || !legal[n][v]) continue;
                const Coord x = xs[std::get<2>(key)], y = t.metal1_tracks[std::get<1>(key)];
                for (size_t i = 0; i < own.size(); ++i)
                    if (own[i]->box.x0 <= x && x <= own[i]->box.x1 && own[i]->box.y0 <= y && y <= own[i]->box.y1) {
                        auto& list = pieces[touching.root(i)];
                        if (list.empty() || list.back() != v) list.push_back(v);
                    }
            }
            std::vector<std::vector<int>> net_groups;
            for (auto& [piece, list] : pieces) {
                if (list.empty() && pieces.size() > 1) fail("net " + nets[n] + " has Metal1 off the track grid");
                net_groups.push_back(list);
            }
            groups.push_back(net_groups);
        }
        terminals.assign(nets.size(), {});
        used.assign(nets.size(), {});
        users.assign(elements.size(), {});
        history.assign(elements.size(), 0);
    }

    bool is_metal2(int e) const {
        const Kind k = elements[e].kind;
        return k == Kind::metal2_node || k == Kind::metal2_across || k == Kind::via;
    }

    // Other nets that hold an element too close to e
    int others(int e, int n) const {
        std::set<int> seen;
        for (int c : conflicts[e])
            for (int m : users[c])
                if (m != n) seen.insert(m);
        return static_cast<int>(seen.size());
    }

    // COSTS
    // Negotiated: other nets push up the price. Hard: other nets block, which is how pins grow.
    long long cost(int e, int n, bool metal2, long long present, bool hard) const {
        if (!legal[n][e] || (!metal2 && is_metal2(e))) return blocked;
        const int crowd = others(e, n);
        if (hard) return crowd || trims[n][e] ? blocked : elements[e].base;
        return elements[e].base + history[e] + present * crowd + (trims[n][e] ? t.router.strap_cost : 0);
    }

    // One shortest path from the net's tree to the nearest target, or an empty list. The path runs from
    // the target back to the tree, vertices and edges in turn.
    std::vector<int> search(int n, const std::set<int>& tree, const std::set<int>& targets, bool metal2,
                            long long present, bool hard) {
        auto weight = boost::get(boost::edge_weight, graph);
        std::vector<long long> vertex_cost(vertices);
        for (int v = 0; v < vertices; ++v) vertex_cost[v] = cost(v, n, metal2, present, hard);
        for (const Arc& arc : arcs) {
            long long w;
            if (arc.element < 0) {
                w = tree.count(arc.target) ? 0 : blocked;
            } else {
                w = std::min(blocked, cost(arc.element, n, metal2, present, hard) + vertex_cost[arc.target] +
                                          (arc.bend ? t.router.bend_cost : 0));
            }
            boost::put(weight, arc.edge, w);
        }
        const size_t states = static_cast<size_t>(headings * vertices) + 1;
        std::vector<Vertex> predecessor(states);
        std::vector<long long> distance(states);
        boost::dijkstra_shortest_paths(
            graph, source,
            boost::predecessor_map(&predecessor[0]).distance_map(&distance[0]));

        Vertex best = source;
        for (int v : targets)
            for (int heading = 0; heading < headings; ++heading) {
                const Vertex s = state(v, heading);
                if (distance[s] < blocked && (best == source || distance[s] < distance[best])) best = s;
            }
        if (best == source) return {};

        std::vector<int> path{static_cast<int>(best) / headings};
        for (Vertex at = best; predecessor[at] != source; at = predecessor[at]) {
            const int from = static_cast<int>(predecessor[at]) / headings, to = static_cast<int>(at) / headings;
            path.push_back(edge_between.at({from, to}));
            path.push_back(from);
        }
        return path;
    }

    void occupy(int n) {
        for (int e : used[n]) users[e].push_back(n);
    }

    void release(int n) {
        for (int e : used[n]) users[e].erase(std::find(users[e].begin(), users[e].end(), n));
        used[n].clear();
    }

    std::set<int> tree_of(int n) const {
        std::set<int> tree;
        for (int e : used[n])
            if (e < vertices) tree.insert(e);
        return tree;
    }

    // Fixed pieces of net n, then the access crossings it must reach
    std::vector<std::vector<int>> pieces_of(int n) const {
        std::vector<std::vector<int>> pieces = groups[n];
        for (int v : terminals[n]) pieces.push_back({v});
        return pieces;
    }

    // Joins every piece of net n, the nearest piece first. False when a piece cannot be reached.
    bool join(int n, bool metal2, long long present) {
        const std::vector<std::vector<int>> pieces = pieces_of(n);
        std::vector<bool> joined(pieces.size());
        joined[0] = true;
        std::set<int> tree(pieces[0].begin(), pieces[0].end());
        auto absorb = [&]() {
            for (size_t g = 0; g < pieces.size(); ++g)
                if (!joined[g])
                    for (int v : pieces[g])
                        if (used[n].count(v)) {
                            joined[g] = true;
                            tree.insert(pieces[g].begin(), pieces[g].end());
                            break;
                        }
        };
        while (std::find(joined.begin(), joined.end(), false) != joined.end()) {
            std::set<int> targets;
            for (size_t g = 0; g < pieces.size(); ++g)
                if (!joined[g]) targets.insert(pieces[g].begin(), pieces[g].end());
            const std::vector<int> path = search(n, tree, targets, metal2, present, false);
            if (path.empty()) return false;
            for (int e : path) {
                used[n].insert(e);
                if (e < vertices) tree.insert(e);
            }
            absorb();
        }
        return true;
    }

    // Pairs of nets whose elements are too close; every such element gains history
    std::vector<std::pair<int, int>> clashes() {
        std::vector<std::pair<int, int>> found;
        std::vector<bool> hit(elements.size());
        for (size_t n = 0; n < nets.size(); ++n)
            for (int e : used[n])
                for (int c : conflicts[e])
                    for (int m : users[c])
                        if (m != static_cast<int>(n)) {
                            hit[e] = true;
                            found.push_back({static_cast<int>(n), m});
                        }
        for (size_t e = 0; e < elements.size(); ++e)
            if (hit[e]) history[e] += t.router.history_cost;
        return found;
    }

    // NEGOTIATION
    // Returns the rounds taken, or 0 when the phase gives up
    int negotiate(const std::vector<int>& order, bool metal2, std::string& why) {
        std::fill(history.begin(), history.end(), 0);
        for (int round = 1; round <= t.router.iterations; ++round) {
            const long long present = static_cast<long long>(t.router.present_cost) * round;
            for (int n : order) {
                release(n);
                if (!join(n, metal2, present)) {
                    used[n].clear();
                    why = "net " + nets[n] + " cannot be joined on the track grid" +
                          (metal2 ? std::string() : std::string(" in Metal1"));
                    return 0;
                }
                occupy(n);
            }
            const auto found = clashes();
            if (found.empty()) return round;
            why = "net " + nets[found.front().first] + " still crowds net " + nets[found.front().second] + " after " +
                  std::to_string(round) + " rounds";
        }
        return 0;
    }

    // DRAWING
    std::vector<Shape> draw() const {
        std::vector<Shape> out;
        for (size_t n = 0; n < nets.size(); ++n) {
            std::vector<Shape> mine;
            for (int e : used[n])
                for (Shape s : elements[e].shapes) {
                    s.net = nets[n];
                    mine.push_back(s);
                }
            merge(mine);
            bridge(mine, nets[n]);
            out.insert(out.end(), mine.begin(), mine.end());
        }
        return out;
    }

    // Rectangles of one layer that line up and touch become one
    static void merge(std::vector<Shape>& shapes) {
        bool changed = true;
        while (changed) {
            changed = false;
            for (size_t i = 0; i < shapes.size() && !changed; ++i)
                for (size_t j = i + 1; j < shapes.size() && !changed; ++j) {
                    Shape& a = shapes[i];
                    const Shape& b = shapes[j];
                    if (a.layer != b.layer) continue;
                    const Rect &x = a.box, &y = b.box;
                    const bool rows = x.y0 == y.y0 && x.y1 == y.y1 && x.x0 <= y.x1 && y.x0 <= x.x1;
                    const bool columns = x.x0 == y.x0 && x.x1 == y.x1 && x.y0 <= y.y1 && y.y0 <= x.y1;
                    if (rows || columns) {
                        a.box = {std::min(x.x0, y.x0), std::min(x.y0, y.y0), std::max(x.x1, y.x1), std::max(x.y1, y.y1)};
                    } else if (y.contains(x)) {
                        a.box = y;
                    } else if (!x.contains(y)) {
                        continue;
                    }
                    shapes.erase(shapes.begin() + static_cast<long>(j));
                    changed = true;
                }
        }
    }

    // Two pieces of one net closer than M1.b leave a notch, so the gap is filled where the two line up. A
    // fill narrower than M1.a is drawn only where metal of the net beside it makes up the width.
    void bridge(std::vector<Shape>& mine, const std::string& net) const {
        const Rules& r = t.rules;
        std::vector<Shape> metal;
        for (const Shape& s : p.fixed)
            if (s.layer == "Metal1" && s.net == net) metal.push_back(s);
        for (const Shape& s : mine)
            if (s.layer == "Metal1") metal.push_back(s);
        std::vector<Rect> boxes;
        for (const Shape& s : metal) boxes.push_back(s.box);
        for (size_t i = 0; i < metal.size(); ++i)
            for (size_t j = i + 1; j < metal.size(); ++j) {
                if (!notch(t, metal[i], metal[j], boxes)) continue;
                const Rect &a = metal[i].box, &b = metal[j].box;
                const bool across_x = a.x1 < b.x0 || b.x1 < a.x0, across_y = a.y1 < b.y0 || b.y1 < a.y0;
                const Rect fill = between(a, b);
                if (across_x == across_y) continue;
                if ((across_x ? fill.height() : fill.width()) < r.m1_a) {
                    const Rect low = across_x ? Rect{fill.x0, fill.y1 - r.m1_a, fill.x1, fill.y1}
                                              : Rect{fill.x1 - r.m1_a, fill.y0, fill.x1, fill.y1};
                    const Rect high = across_x ? Rect{fill.x0, fill.y0, fill.x1, fill.y0 + r.m1_a}
                                               : Rect{fill.x0, fill.y0, fill.x0 + r.m1_a, fill.y1};
                    std::vector<Rect> with = boxes;
                    with.push_back(fill);
                    if (fill.empty() || !(covered(low, with) || covered(high, with))) continue;
                }
                mine.push_back({"Metal1", fill, net});
                metal.push_back(mine.back());
                boxes.push_back(fill);
            }
    }

    CellLayout sketch(const std::vector<Shape>& routed) const {
        CellLayout cell;
        cell.name = p.cell;
        cell.width = p.width;
        cell.shapes = p.fixed;
        cell.shapes.insert(cell.shapes.end(), p.soft.begin(), p.soft.end());
        cell.shapes.insert(cell.shapes.end(), routed.begin(), routed.end());
        return cell;
    }

    std::map<std::string, int> access_counts() const {
        const CellLayout cell = sketch(draw());
        std::map<std::string, int> counts;
        for (const std::string& pin : p.signals)
            counts[pin] = static_cast<int>(access_points(cell, t, pin).size());
        return counts;
    }

    // ACCESS
    // Metal1 nodes where a Via1 can land on a Metal2 track
    std::set<int> crossings() const {
        std::set<int> found;
        for (const auto& [key, v] : vertex_at)
            if (std::get<0>(key) == 1 && on_metal2[std::get<2>(key)]) found.insert(v);
        return found;
    }

    int crossing_at(const AccessPoint& point) const {
        const auto station = std::find(xs.begin(), xs.end(), point.x);
        const auto track = std::find(t.metal1_tracks.begin(), t.metal1_tracks.end(), point.y);
        if (station == xs.end() || track == t.metal1_tracks.end()) return -1;
        const int k = static_cast<int>(track - t.metal1_tracks.begin()), s = static_cast<int>(station - xs.begin());
        return vertex_at.at({1, k, s});
    }

    std::set<int> reach_of(int n) const {
        std::set<int> tree = tree_of(n);
        for (const auto& piece : groups[n]) tree.insert(piece.begin(), piece.end());
        return tree;
    }

    // A pin short of access points grows along Metal1 to the nearest Metal2 track crossing, through
    // elements that no other net holds. A step is kept only when it adds a point to the pin and takes none
    // from another.
    std::map<std::string, int> grow() {
        std::map<std::string, int> counts = access_counts();
        for (const std::string& pin : p.signals) {
            const int n = net_of(pin);
            std::set<int> tried;
            for (int attempt = 0; attempt < t.router.access_paths && counts[pin] < t.min_access_points; ++attempt) {
                std::set<int> targets;
                for (int v : crossings())
                    if (!tried.count(v) && !used[n].count(v)) targets.insert(v);
                const std::vector<int> path = search(n, reach_of(n), targets, false, 0, true);
                if (path.empty()) break;
                tried.insert(path.front());

                const std::set<int> before = used[n];
                release(n);
                used[n] = before;
                used[n].insert(path.begin(), path.end());
                occupy(n);
                const std::map<std::string, int> next = access_counts();
                bool keep = next.at(pin) > counts.at(pin);
                for (const auto& [other, count] : counts)
                    if (other != pin && next.at(other) < count) keep = false;
                if (keep) {
                    counts = next;
                    continue;
                }
                release(n);
                used[n] = before;
                occupy(n);
            }
        }
        return counts;
    }

    struct Snapshot {
        std::vector<std::vector<int>> terminals;
        std::vector<std::set<int>> used;
        std::vector<std::vector<int>> users;
        std::vector<long long> history;
        RouteResult result;
    };

    // A pin that growth leaves short takes the cheapest crossing it can reach with other nets' elements
    // priced in, as a terminal of its own net, and every net is negotiated and grown again. A step that
    // access_step_kept refuses is undone.
    void reach_access(RouteResult& result) {
        std::map<std::string, int> counts = grow();
        auto short_of = [&](const std::string& pin) {
            fail("pin " + pin + " has " + std::to_string(counts[pin]) + " access points, fewer than " +
                 std::to_string(t.min_access_points));
        };
        auto cheapest = [&](const std::string& pin, const std::set<int>& tried, bool grown) {
            const int n = net_of(pin);
            std::set<int> targets, held;
            for (const AccessPoint& point : access_points(sketch(draw()), t, pin)) held.insert(crossing_at(point));
            for (int v : crossings())
                if (legal[n][v] && !tried.count(v) && !held.count(v) && (grown || !used[n].count(v))) targets.insert(v);
            return search(n, reach_of(n), targets, false, t.router.present_cost, false);
        };

        // Fixed metal alone decides which crossings a pin of one fixed piece can reach past other nets. One
        // that reaches none besides its access points gains nothing from any move of theirs, so the cell
        // fails before other pins spend their negotiations.
        for (const std::string& pin : p.signals)
            if (counts[pin] < t.min_access_points && groups[net_of(pin)].size() == 1 && cheapest(pin, {}, true).empty())
                short_of(pin);

        for (const std::string& pin : p.signals) {
            const int n = net_of(pin);
            std::set<int> tried;
            for (int step = 0; step < t.router.access_reroutes && counts[pin] < t.min_access_points; ++step) {
                const std::vector<int> path = cheapest(pin, tried, false);
                if (path.empty()) break;
                tried.insert(path.front());

                const Snapshot saved{terminals, used, users, history, result};
                terminals[n].push_back(path.front());
                std::string why;
                if (connect(result, why)) {
                    const std::map<std::string, int> next = grow();
                    if (access_step_kept(counts, next, pin, t.min_access_points)) {
                        counts = next;
                        continue;
                    }
                }
                terminals = saved.terminals;
                used = saved.used;
                users = saved.users;
                history = saved.history;
                result = saved.result;
            }
            if (counts[pin] < t.min_access_points) short_of(pin);
        }
    }

    int net_of(const std::string& name) const {
        return static_cast<int>(std::find(nets.begin(), nets.end(), name) - nets.begin());
    }

    // FINAL CHECK
    void judge(const std::vector<Shape>& routed) const {
        std::vector<Shape> all = p.fixed;
        all.insert(all.end(), routed.begin(), routed.end());
        check_spacing(t, p.cell, all);

        // every routed net is one piece through its vias
        for (size_t n = 0; n < nets.size(); ++n) {
            std::vector<const Shape*> mine;
            for (const Shape& s : all)
                if (s.net == nets[n] && (s.layer == "Metal1" || s.layer == "Metal2" || s.layer == "Via1"))
                    mine.push_back(&s);
            Pieces joined(mine.size());
            for (size_t i = 0; i < mine.size(); ++i)
                for (size_t j = i + 1; j < mine.size(); ++j) {
                    const Shape &a = *mine[i], &b = *mine[j];
                    const bool touch = a.layer == b.layer && gap(a.box, b.box) == 0;
                    const bool through = a.layer != b.layer && (a.layer == "Via1" || b.layer == "Via1") &&
                                         a.box.overlaps(b.box);
                    if (touch || through) joined.join(i, j);
                }
            std::set<size_t> roots;
            for (size_t i = 0; i < mine.size(); ++i) roots.insert(joined.root(i));
            if (roots.size() > 1) fail("net " + nets[n] + " is left in " + std::to_string(roots.size()) + " pieces");
        }
    }

    // Nets with the most pieces go first, then by name. Metal1 alone is tried before Metal2.
    bool connect(RouteResult& result, std::string& why) {
        std::vector<int> order;
        std::vector<size_t> count(nets.size());
        for (size_t n = 0; n < nets.size(); ++n) {
            count[n] = groups[n].size() + terminals[n].size();
            if (count[n] > 1) order.push_back(static_cast<int>(n));
        }
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
            if (count[a] != count[b]) return count[a] > count[b];
            return nets[a] < nets[b];
        });
        for (bool metal2 : {false, true}) {
            for (size_t n = 0; n < nets.size(); ++n) release(static_cast<int>(n));
            result.metal2 = metal2;
            result.rounds = negotiate(order, metal2, why);
            if (result.rounds) return true;
        }
        return false;
    }

    RouteResult run() {
        build_grid();
        build_nets();
        RouteResult result;
        std::string why;
        if (!connect(result, why)) fail(why);
        reach_access(result);
        result.shapes = draw();
        judge(result.shapes);
        return result;
    }
};

}  // namespace

void check_spacing(const Template& tmpl, const std::string& cell, const std::vector<Shape>& shapes) {
    // BETWEEN NETS
    for (size_t i = 0; i < shapes.size(); ++i)
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            const Shape &a = shapes[i], &b = shapes[j];
            if (a.layer != b.layer || (a.layer != "Metal1" && a.layer != "Metal2") || a.net == b.net) continue;
            if (too_close(tmpl, a, b))
                throw RouteError(cell + ": " + a.layer + " of net " + a.net + " and net " + b.net +
                                 " closer than the layer's space rule");
        }

    // WITHIN A NET
    std::map<std::pair<std::string, std::string>, std::vector<Rect>> metal;  // by layer and net
    for (const Shape& s : shapes) {
        if (s.layer != "Metal1" && s.layer != "Metal2") continue;
        if (s.box.empty()) throw RouteError(cell + ": a " + s.layer + " shape of net " + s.net + " has no area");
        metal[{s.layer, s.net}].push_back(s.box);
    }
    for (const auto& [key, boxes] : metal) {
        const auto& [layer, net] = key;
        Rect space;
        if (notch_in(boxes, spacing(tmpl, layer), space))
            throw RouteError(cell + ": " + layer + " of net " + net +
                             " leaves a notch closer than the layer's space rule at (" + std::to_string(space.x0) +
                             ", " + std::to_string(space.y0) + ")");
    }
}

RouteResult route(const Template& tmpl, const RouteProblem& problem) {
    Router router(tmpl, problem);
    return router.run();
}

}  // namespace pix
