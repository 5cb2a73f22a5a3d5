#include "netcmp.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iterator>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <tuple>

// GCC 12 reports a false -Wmaybe-uninitialized inside Boost Graph's edge iterators once they are inlined
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wmaybe-uninitialized"
#include <boost/graph/adjacency_list.hpp>
#pragma GCC diagnostic pop

namespace pix {

namespace {

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
    throw NetlistError(file + ":" + std::to_string(line) + ": " + message);
}

std::string joined(const std::vector<std::string>& names) {
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

// LOGICAL STATEMENTS
std::vector<Statement> join_lines(const std::string& text, const std::string& file, int& last_line) {
    try {
        return join_statements(text, StatementRules{}, last_line);
    } catch (const SpiceLineError& error) {
        fail(file, error.line, error.what());
    }
}

// DEFINITIONS
enum class Kind { device, instance };

struct Element {
    Kind kind = Kind::device;
    int line = 0;
    std::string name;
    std::vector<std::string> nets;  // drain, gate, source and bulk for a device
    std::string target;             // model or subcircuit
    double w = 0, l = 0;
};

struct Definition {
    std::string name;
    int line = 0;
    std::vector<std::string> ports;
    std::vector<Element> elements;
};

struct Library {
    std::string file;
    std::vector<Definition> definitions;
    std::map<std::string, std::size_t> index;  // upper-cased name
};

double positive_value(const std::string& key, const std::string& value, const Element& device,
                      const std::string& file) {
    const double result = spice_number(value);
    if (std::isnan(result))
        fail(file, device.line, key + "=" + value + " of " + device.name + " is not a number");
    if (!(result > 0))
        fail(file, device.line, key + "=" + value + " of " + device.name + " must be greater than zero");
    return result;
}

Element parse_device(const Statement& statement, const std::string& file) {
    const auto& tokens = statement.tokens;
    Element device;
    device.kind = Kind::device;
    device.line = statement.line;
    device.name = tokens[0];

    std::size_t positional = 1;
    while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos)
        ++positional;
    if (positional < 6)
        fail(file, device.line, "device " + device.name + " is cut short, it needs four nets and a model");
    if (positional > 6)
        fail(file, device.line, "device " + device.name + " has field " + tokens[6] + " after its model");
    device.nets.assign(tokens.begin() + 1, tokens.begin() + 5);
    device.target = tokens[5];

    std::set<std::string> seen;
    double multiplier = 1;
    for (std::size_t i = 6; i < tokens.size(); ++i) {
        const std::string& token = tokens[i];
        const std::size_t equals = token.find('=');
        if (equals == std::string::npos)
            fail(file, device.line, "device " + device.name + " has field " + token + " among its parameters");
        const std::string key = upper_case(token.substr(0, equals));
        const std::string value = token.substr(equals + 1);
        if (key.empty() || value.empty())
            fail(file, device.line, "parameter " + token + " of " + device.name + " is not KEY=VALUE");
        if (!seen.insert(key).second)
            fail(file, device.line, "device " + device.name + " gives " + key + " twice");

        if (key == "W")
            device.w = positive_value(key, value, device, file);
        else if (key == "L")
            device.l = positive_value(key, value, device, file);
        else if (key == "M")
            multiplier = positive_value(key, value, device, file);
    }

    if (!seen.count("W"))
        fail(file, device.line, "device " + device.name + " has no W");
    if (!seen.count("L"))
        fail(file, device.line, "device " + device.name + " has no L");
    device.w *= multiplier;
    return device;
}

Element parse_instance(const Statement& statement, const std::string& file) {
    const auto& tokens = statement.tokens;
    for (const std::string& token : tokens)
        if (token.find('=') != std::string::npos)
            fail(file, statement.line,
                 "instance " + tokens[0] + " has parameter " + token + ", which is not supported");
    if (tokens.size() < 2)
        fail(file, statement.line, "instance " + tokens[0] + " names no subcircuit");

    Element instance;
    instance.kind = Kind::instance;
    instance.line = statement.line;
    instance.name = tokens[0];
    instance.nets.assign(tokens.begin() + 1, tokens.end() - 1);
    instance.target = tokens.back();
    return instance;
}

Library parse_library(const std::string& text, const std::string& file) {
    int last_line = 0;
    const std::vector<Statement> statements = join_lines(text, file, last_line);

    Library library;
    library.file = file;
    Definition* open = nullptr;
    std::set<std::string> element_names;
    bool ended = false;

    for (const Statement& statement : statements) {
        const std::string& head = statement.tokens[0];
        const std::string keyword = upper_case(head);
        const int line = statement.line;
        if (ended)
            fail(file, line, "statement " + head + " after .END");

        if (keyword == ".SUBCKT") {
            if (open)
                fail(file, line, ".SUBCKT inside .SUBCKT " + open->name);
            if (statement.tokens.size() < 2)
                fail(file, line, ".SUBCKT has no name");
            Definition definition;
            definition.name = statement.tokens[1];
            definition.line = line;
            std::set<std::string> ports;
            for (std::size_t i = 2; i < statement.tokens.size(); ++i) {
                const std::string& port = statement.tokens[i];
                if (port.find('=') != std::string::npos)
                    fail(file, line, ".SUBCKT parameter " + port + " is not supported");
                if (!ports.insert(upper_case(port)).second)
                    fail(file, line, "port " + port + " is listed twice");
                definition.ports.push_back(port);
            }
            const auto [known, added] = library.index.try_emplace(upper_case(definition.name), library.definitions.size());
            if (!added)
                fail(file, line, ".SUBCKT " + definition.name + " is defined twice, first on line " +
                                     std::to_string(library.definitions[known->second].line));
            library.definitions.push_back(std::move(definition));
            open = &library.definitions.back();
            element_names.clear();
            continue;
        }

        if (keyword == ".ENDS") {
            if (!open)
                fail(file, line, ".ENDS without .SUBCKT");
            if (statement.tokens.size() > 2)
                fail(file, line, ".ENDS has extra fields");
            if (statement.tokens.size() == 2 && upper_case(statement.tokens[1]) != upper_case(open->name))
                fail(file, line, ".ENDS " + statement.tokens[1] + " does not close " + open->name);
            open = nullptr;
            continue;
        }

        if (keyword == ".END") {
            if (open)
                fail(file, line, ".END inside .SUBCKT " + open->name);
            if (statement.tokens.size() > 1)
                fail(file, line, ".END has extra fields");
            ended = true;
            continue;
        }

        if (head[0] == '.')
            fail(file, line, "statement " + head + " is not supported");
        if (keyword[0] != 'M' && keyword[0] != 'X')
            fail(file, line, "element " + head + " is not supported, only M devices and X instances are read");
        if (!open)
            fail(file, line, (keyword[0] == 'M' ? "device " : "instance ") + head + " outside .SUBCKT and .ENDS");

        Element element = keyword[0] == 'M' ? parse_device(statement, file) : parse_instance(statement, file);
        if (!element_names.insert(keyword).second)
            fail(file, line, head + " is defined twice in " + open->name);
        open->elements.push_back(std::move(element));
    }

    if (open)
        fail(file, open->line, ".SUBCKT " + open->name + " has no .ENDS");
    if (library.definitions.empty())
        fail(file, last_line, "no .SUBCKT");
    return library;
}

// HIERARCHY
void check_instances(const Library& library) {
    for (const Definition& definition : library.definitions)
        for (const Element& element : definition.elements) {
            if (element.kind != Kind::instance)
                continue;
            const auto found = library.index.find(upper_case(element.target));
            if (found == library.index.end())
                fail(library.file, element.line,
                     "instance " + element.name + " uses " + element.target + ", which is not defined");
            const Definition& target = library.definitions[found->second];
            if (element.nets.size() != target.ports.size())
                fail(library.file, element.line,
                     "instance " + element.name + " has " + std::to_string(element.nets.size()) + " nets, " +
                         target.name + " has " + std::to_string(target.ports.size()) + " ports");
        }
}

void visit(const Library& library, std::size_t current, std::vector<int>& state, std::vector<std::size_t>& path) {
    state[current] = 1;
    path.push_back(current);
    for (const Element& element : library.definitions[current].elements) {
        if (element.kind != Kind::instance)
            continue;
        const std::size_t target = library.index.at(upper_case(element.target));
        if (state[target] == 1) {
            std::string cycle;
            const auto start = std::find(path.begin(), path.end(), target);
            for (auto step = start; step != path.end(); ++step)
                cycle += library.definitions[*step].name + " -> ";
            fail(library.file, element.line,
                 "instance " + element.name + " closes the cycle " + cycle + library.definitions[target].name);
        }
        if (state[target] == 0)
            visit(library, target, state, path);
    }
    path.pop_back();
    state[current] = 2;
}

void check_cycles(const Library& library) {
    std::vector<int> state(library.definitions.size(), 0);  // unseen, on the path, done
    std::vector<std::size_t> path;
    for (std::size_t d = 0; d < library.definitions.size(); ++d)
        if (state[d] == 0)
            visit(library, d, state, path);
}

const Definition& find_top(const Library& library, const std::string& top) {
    if (!top.empty()) {
        const auto found = library.index.find(upper_case(top));
        if (found == library.index.end())
            fail(library.file, 0, "no .SUBCKT " + top);
        return library.definitions[found->second];
    }

    std::set<std::string> used;
    for (const Definition& definition : library.definitions)
        for (const Element& element : definition.elements)
            if (element.kind == Kind::instance)
                used.insert(upper_case(element.target));
    std::vector<std::string> candidates;
    std::size_t chosen = 0;
    for (std::size_t d = 0; d < library.definitions.size(); ++d)
        if (!used.count(upper_case(library.definitions[d].name))) {
            candidates.push_back(library.definitions[d].name);
            chosen = d;
        }
    if (candidates.size() != 1)
        fail(library.file, 0, "no single top circuit, " + std::to_string(candidates.size()) +
                                  " circuits are instantiated by none (" + joined(candidates) + ")");
    return library.definitions[chosen];
}

void flatten(const Library& library, const Definition& definition, const std::string& prefix,
             const std::vector<int>& pins, FlatCircuit& circuit) {
    std::map<std::string, int> local;
    for (std::size_t i = 0; i < pins.size(); ++i)
        local[upper_case(definition.ports[i])] = pins[i];
    auto net = [&](const std::string& name) {
        const auto [entry, added] = local.try_emplace(upper_case(name), static_cast<int>(circuit.nets.size()));
        if (added)
            circuit.nets.push_back(prefix + name);
        return entry->second;
    };

    for (const Element& element : definition.elements) {
        if (element.kind == Kind::device) {
            FlatDevice device;
            device.name = prefix + element.name;
            device.model = element.target;
            device.drain = net(element.nets[0]);
            device.gate = net(element.nets[1]);
            device.source = net(element.nets[2]);
            device.bulk = net(element.nets[3]);
            device.w = element.w;
            device.l = element.l;
            circuit.devices.push_back(device);
            continue;
        }
        std::vector<int> inner;
        for (const std::string& name : element.nets)
            inner.push_back(net(name));
        const Definition& target = library.definitions[library.index.at(upper_case(element.target))];
        flatten(library, target, prefix + element.name + "/", inner, circuit);
    }
}

// GRAPH
enum Label { gate_label, channel_label, bulk_label };  // channel: source and drain alike
const char* const label_names[] = {"G", "SD", "B"};

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_name_t, int>>;

std::string micrometres(double metres, int precision) {
    std::ostringstream text;
    text << std::setprecision(precision) << metres * 1e6;
    return text.str();
}

// Enough digits that two unequal values never print alike
std::pair<std::string, std::string> micrometre_pair(double a, double b) {
    for (int precision = 10; precision < 17; ++precision) {
        auto pair = std::make_pair(micrometres(a, precision), micrometres(b, precision));
        if (pair.first != pair.second || a == b)
            return pair;
    }
    return {micrometres(a, 17), micrometres(b, 17)};
}

constexpr std::size_t report_limit = 8;  // lines per side

struct Side {
    const FlatCircuit* circuit = nullptr;
    std::vector<int> nets;  // kept nets, ports first
    int first = 0;          // first vertex
    char letter = 'A';

    int net_count() const { return static_cast<int>(nets.size()); }
    int device_count() const { return static_cast<int>(circuit->devices.size()); }
    int vertex_count() const { return net_count() + device_count(); }
};

Side keep_used_nets(const FlatCircuit& circuit, char letter, int first) {
    std::vector<bool> used(circuit.nets.size(), false);
    for (int port = 0; port < circuit.ports; ++port)
        used[port] = true;
    for (const FlatDevice& device : circuit.devices)
        used[device.drain] = used[device.gate] = used[device.source] = used[device.bulk] = true;

    Side side;
    side.circuit = &circuit;
    side.first = first;
    side.letter = letter;
    for (std::size_t n = 0; n < circuit.nets.size(); ++n)
        if (used[n])
            side.nets.push_back(static_cast<int>(n));
    return side;
}

enum class Outcome { found, dead, limit };

class Matcher {
public:
    Matcher(const FlatCircuit& a, const FlatCircuit& b, const CompareOptions& options, bool with_parameters)
        : options_(options), with_parameters_(with_parameters) {
        sides_[0] = keep_used_nets(a, 'A', 0);
        sides_[1] = keep_used_nets(b, 'B', sides_[0].vertex_count());
        vertices_ = sides_[0].vertex_count() + sides_[1].vertex_count();
        graph_ = Graph(static_cast<std::size_t>(vertices_));
        for (const Side& side : sides_)
            build_side(side);
        initial_colours();
    }

    Outcome run() {
        partner_.assign(static_cast<std::size_t>(vertices_), -1);
        return search(initial_);
    }

    long long guesses() const { return guesses_; }
    const std::vector<std::string>& parameter_findings() const { return parameter_findings_; }

    std::vector<std::string> parameter_differences() const;
    std::vector<std::string> net_findings() const;

private:
    const CompareOptions& options_;
    bool with_parameters_;
    Side sides_[2];
    int vertices_ = 0;
    Graph graph_;
    std::vector<int> side_of_, item_;  // per vertex: 0 or 1, and the net or device index
    std::vector<bool> is_net_;
    std::vector<int> initial_;
    std::vector<int> hint_;  // stable colours with W and L classes, balanced or not
    std::vector<int> partner_;
    long long guesses_ = 0;
    std::vector<std::string> parameter_findings_;

    void build_side(const Side& side) {
        const FlatCircuit& circuit = *side.circuit;
        const int s = side.letter == 'A' ? 0 : 1;
        std::vector<int> vertex_of_net(circuit.nets.size(), -1);
        for (int k = 0; k < side.net_count(); ++k) {
            vertex_of_net[side.nets[k]] = side.first + k;
            side_of_.push_back(s);
            item_.push_back(side.nets[k]);
            is_net_.push_back(true);
        }
        for (int d = 0; d < side.device_count(); ++d) {
            const int vertex = side.first + side.net_count() + d;
            const FlatDevice& device = circuit.devices[d];
            boost::add_edge(vertex, vertex_of_net[device.gate], gate_label, graph_);
            boost::add_edge(vertex, vertex_of_net[device.drain], channel_label, graph_);
            boost::add_edge(vertex, vertex_of_net[device.source], channel_label, graph_);
            boost::add_edge(vertex, vertex_of_net[device.bulk], bulk_label, graph_);
            side_of_.push_back(s);
            item_.push_back(d);
            is_net_.push_back(false);
        }
    }

    const FlatCircuit& circuit_of(int vertex) const { return *sides_[side_of_[vertex]].circuit; }
    const FlatDevice& device_of(int vertex) const { return circuit_of(vertex).devices[item_[vertex]]; }
    bool is_port(int vertex) const { return is_net_[vertex] && item_[vertex] < circuit_of(vertex).ports; }
    const std::string& net_name(int vertex) const { return circuit_of(vertex).nets[item_[vertex]]; }

    // Values within the tolerance of their sorted neighbour share a class
    std::vector<int> value_classes(double FlatDevice::*field) const {
        std::vector<std::pair<double, int>> values;
        for (int v = 0; v < vertices_; ++v)
            if (!is_net_[v])
                values.emplace_back(device_of(v).*field, v);
        std::sort(values.begin(), values.end());
        std::vector<int> classes(static_cast<std::size_t>(vertices_), 0);
        int current = 0;
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (i > 0 && !within_tolerance(values[i - 1].first, values[i].first, options_.tolerance))
                ++current;
            classes[values[i].second] = current;
        }
        return classes;
    }

    void initial_colours() {
        const std::vector<int> w_class = value_classes(&FlatDevice::w);
        const std::vector<int> l_class = value_classes(&FlatDevice::l);
        std::vector<std::tuple<int, std::string, int, int>> keys, shapes;
        for (int v = 0; v < vertices_; ++v) {
            if (is_port(v))
                keys.emplace_back(0, upper_case(net_name(v)), 0, 0);
            else if (is_net_[v])
                keys.emplace_back(1, "", 0, 0);
            else
                keys.emplace_back(2, upper_case(device_of(v).model), w_class[v], l_class[v]);
            shapes.push_back(keys.back());
            if (!is_net_[v])
                std::get<2>(shapes.back()) = std::get<3>(shapes.back()) = 0;
        }
        initial_ = dense(with_parameters_ ? keys : shapes);
        hint_ = with_parameters_ ? initial_ : stable(dense(keys));
    }

    static std::vector<int> dense(const std::vector<std::tuple<int, std::string, int, int>>& keys) {
        auto sorted = keys;
        std::sort(sorted.begin(), sorted.end());
        sorted.erase(std::unique(sorted.begin(), sorted.end()), sorted.end());
        std::vector<int> colour;
        for (const auto& key : keys)
            colour.push_back(static_cast<int>(std::lower_bound(sorted.begin(), sorted.end(), key) - sorted.begin()));
        return colour;
    }

    // REFINEMENT
    std::vector<std::pair<int, int>> neighbourhood(int vertex, const std::vector<int>& colour) const {
        std::vector<std::pair<int, int>> around;
        const auto labels = boost::get(boost::edge_name, graph_);
        for (auto [edge, end] = boost::out_edges(vertex, graph_); edge != end; ++edge)
            around.emplace_back(labels[*edge], colour[boost::target(*edge, graph_)]);
        std::sort(around.begin(), around.end());
        return around;
    }

    // Renumbers by sorted signature, so that colours never depend on vertex order
    std::vector<int> refine_round(const std::vector<int>& colour, int& classes) const {
        std::vector<std::pair<int, std::vector<std::pair<int, int>>>> signature;
        for (int v = 0; v < vertices_; ++v)
            signature.emplace_back(colour[v], neighbourhood(v, colour));
        std::vector<int> order(static_cast<std::size_t>(vertices_));
        std::iota(order.begin(), order.end(), 0);
        std::sort(order.begin(), order.end(), [&](int x, int y) { return signature[x] < signature[y]; });

        std::vector<int> next(static_cast<std::size_t>(vertices_), 0);
        classes = vertices_ > 0 ? 1 : 0;
        for (std::size_t i = 1; i < order.size(); ++i) {
            if (signature[order[i]] != signature[order[i - 1]])
                ++classes;
            next[order[i]] = classes - 1;
        }
        return next;
    }

    static int class_count(const std::vector<int>& colour) {
        return colour.empty() ? 0 : 1 + *std::max_element(colour.begin(), colour.end());
    }

    // Vertices of classes with unequal counts in A and B
    std::vector<int> unbalanced(const std::vector<int>& colour) const {
        std::vector<int> difference(static_cast<std::size_t>(class_count(colour)), 0);
        for (int v = 0; v < vertices_; ++v)
            difference[colour[v]] += side_of_[v] == 0 ? 1 : -1;
        std::vector<int> result;
        for (int v = 0; v < vertices_; ++v)
            if (difference[colour[v]] != 0)
                result.push_back(v);
        return result;
    }

    std::vector<int> stable(std::vector<int> colour) const {
        int classes = class_count(colour), next_classes = 0;
        while (true) {
            std::vector<int> next = refine_round(colour, next_classes);
            if (next_classes == classes)
                return colour;
            colour = std::move(next);
            classes = next_classes;
        }
    }

    // Refines until the class count stops growing, and fails on the first round with unequal counts
    bool settle(std::vector<int>& colour) const {
        int classes = class_count(colour);
        if (!unbalanced(colour).empty())
            return false;
        while (true) {
            int next_classes = 0;
            std::vector<int> next = refine_round(colour, next_classes);
            if (next_classes == classes)
                return true;
            colour = std::move(next);
            classes = next_classes;
            if (!unbalanced(colour).empty())
                return false;
        }
    }

    // SEARCH
    Outcome search(std::vector<int> colour) {
        if (!settle(colour))
            return Outcome::dead;

        const int classes = class_count(colour);
        std::vector<std::vector<int>> members_a(static_cast<std::size_t>(classes)), members_b(members_a);
        for (int v = 0; v < vertices_; ++v)
            (side_of_[v] == 0 ? members_a : members_b)[colour[v]].push_back(v);

        int chosen = -1;
        for (int c = 0; c < classes; ++c)
            if (members_a[c].size() > 1 && (chosen < 0 || members_a[c].size() < members_a[chosen].size()))
                chosen = c;

        if (chosen < 0) {
            for (int c = 0; c < classes; ++c) {
                partner_[members_a[c][0]] = members_b[c][0];
                partner_[members_b[c][0]] = members_a[c][0];
            }
            return leaf_holds() ? Outcome::found : Outcome::dead;
        }

        // Without parameters, candidates of equal W and L go first, so that a reported pairing is the likely one
        const int a = members_a[chosen][0];
        std::vector<int> candidates = std::move(members_b[chosen]);
        members_a.clear();
        members_b.clear();
        std::stable_partition(candidates.begin(), candidates.end(), [&](int b) { return hint_[b] == hint_[a]; });
        for (int b : candidates) {
            if (guesses_ >= options_.max_guesses)
                return Outcome::limit;
            ++guesses_;
            std::vector<int> guess = colour;
            guess[a] = guess[b] = classes;
            const Outcome outcome = search(std::move(guess));
            if (outcome != Outcome::dead)
                return outcome;
        }
        return Outcome::dead;
    }

    // A stable discrete colouring pairs neighbours already; the check guards against a fault in refinement
    bool leaf_holds() {
        for (int v = 0; v < sides_[1].first; ++v) {
            std::vector<std::pair<int, int>> mapped, target;
            const auto labels = boost::get(boost::edge_name, graph_);
            for (auto [edge, end] = boost::out_edges(v, graph_); edge != end; ++edge)
                mapped.emplace_back(labels[*edge], partner_[boost::target(*edge, graph_)]);
            for (auto [edge, end] = boost::out_edges(partner_[v], graph_); edge != end; ++edge)
                target.emplace_back(labels[*edge], static_cast<int>(boost::target(*edge, graph_)));
            std::sort(mapped.begin(), mapped.end());
            std::sort(target.begin(), target.end());
            if (mapped != target)
                return false;
        }
        if (!with_parameters_)
            return true;

        std::vector<std::string> differences = parameter_differences();
        if (differences.empty())
            return true;
        if (parameter_findings_.empty())
            parameter_findings_ = std::move(differences);
        return false;
    }

    // REPORT
    std::string device_nets(const FlatDevice& device, const FlatCircuit& circuit) const {
        return "SD " + circuit.nets[device.drain] + " " + circuit.nets[device.source] + ", G " +
               circuit.nets[device.gate] + ", B " + circuit.nets[device.bulk];
    }

    static std::string device_label(const FlatDevice& device) {
        if (device.fingers == 1)
            return device.name;
        return device.name + " (" + std::to_string(device.fingers) + " fingers)";
    }

    std::string net_summary(int vertex) const {
        std::map<std::pair<std::string, int>, std::pair<std::string, int>> terminals;  // (model, label)
        const auto labels = boost::get(boost::edge_name, graph_);
        for (auto [edge, end] = boost::out_edges(vertex, graph_); edge != end; ++edge) {
            const FlatDevice& device = device_of(static_cast<int>(boost::target(*edge, graph_)));
            auto& entry = terminals[{upper_case(device.model), labels[*edge]}];
            entry.first = device.model;
            ++entry.second;
        }
        std::string text;
        for (const auto& [key, entry] : terminals)
            text += (text.empty() ? "" : ", ") + entry.first + " " + label_names[key.second] + " x" +
                    std::to_string(entry.second);
        return text.empty() ? "no devices" : text;
    }

    std::string device_summary(int vertex) const {
        const FlatDevice& device = device_of(vertex);
        return device.model + " W " + micrometres(device.w, 10) + " L " + micrometres(device.l, 10) + " um, " +
               device_nets(device, circuit_of(vertex));
    }

    // Ports first, then by name
    std::vector<std::string> lines_for(std::vector<int> vertices) const {
        std::sort(vertices.begin(), vertices.end(), [&](int x, int y) {
            auto key = [&](int v) {
                const std::string& name = is_net_[v] ? net_name(v) : device_of(v).name;
                return std::make_tuple(is_net_[v] ? 0 : 1, is_port(v) ? 0 : 1, upper_case(name), v);
            };
            return key(x) < key(y);
        });

        std::vector<std::string> lines;
        for (int s = 0; s < 2; ++s) {
            const char self = sides_[s].letter, other = sides_[1 - s].letter;
            std::size_t shown = 0, hidden = 0;
            for (int v : vertices) {
                if (side_of_[v] != s)
                    continue;
                if (shown == report_limit) {
                    ++hidden;
                    continue;
                }
                ++shown;
                if (is_net_[v])
                    lines.push_back("net " + net_name(v) + " of " + self + " has no counterpart in " + other + " (" +
                                    net_summary(v) + ")");
                else
                    lines.push_back("device " + device_label(device_of(v)) + " of " + self +
                                    " has no counterpart in " + other + " (" + device_summary(v) + ")");
            }
            if (hidden > 0)
                lines.push_back(std::to_string(hidden) + " more of " + self + " not listed");
        }
        return lines;
    }
};

// W and L of every device pair of the last pairing, against the tolerance
std::vector<std::string> Matcher::parameter_differences() const {
    std::vector<int> devices;
    for (int v = 0; v < sides_[1].first; ++v)
        if (!is_net_[v] && partner_[v] >= 0)
            devices.push_back(v);
    std::sort(devices.begin(), devices.end(), [&](int x, int y) {
        return std::make_pair(upper_case(device_of(x).name), x) < std::make_pair(upper_case(device_of(y).name), y);
    });

    std::vector<std::string> lines;
    for (int v : devices) {
        const FlatDevice& a = device_of(v);
        const FlatDevice& b = device_of(partner_[v]);
        for (const auto& [name, field] : {std::make_pair("W", &FlatDevice::w), std::make_pair("L", &FlatDevice::l)}) {
            if (within_tolerance(a.*field, b.*field, options_.tolerance))
                continue;
            const auto [text_a, text_b] = micrometre_pair(a.*field, b.*field);
            lines.push_back("device " + device_label(a) + " of A and " + device_label(b) + " of B: " + name + " " +
                            text_a + " against " + text_b + " um (" + device_nets(a, circuit_of(v)) + ")");
        }
    }
    if (lines.size() > report_limit) {
        const std::size_t hidden = lines.size() - report_limit;
        lines.resize(report_limit);
        lines.push_back(std::to_string(hidden) + " more parameter differences not listed");
    }
    return lines;
}

// Nets of the refinement round with the fewest nets in unequal classes, which points closest to the fault
std::vector<std::string> Matcher::net_findings() const {
    std::vector<int> colour = initial_;
    int classes = class_count(colour);
    std::vector<int> best, fallback;
    while (true) {
        const std::vector<int> odd = unbalanced(colour);
        std::vector<int> nets;
        std::copy_if(odd.begin(), odd.end(), std::back_inserter(nets), [&](int v) { return is_net_[v]; });
        if (!nets.empty() && (best.empty() || nets.size() < best.size()))
            best = nets;
        if (fallback.empty())
            fallback = odd;

        int next_classes = 0;
        std::vector<int> next = refine_round(colour, next_classes);
        if (next_classes == classes)
            break;
        colour = std::move(next);
        classes = next_classes;
    }
    return lines_for(best.empty() ? fallback : best);
}

}  // namespace

bool within_tolerance(double a, double b, double tolerance) {
    return std::fabs(a - b) <= tolerance * (std::fabs(a) + std::fabs(b)) / 2;
}

// READER
FlatCircuit parse_netlist(const std::string& text, const std::string& file, const std::string& top) {
    const Library library = parse_library(text, file);
    check_instances(library);
    check_cycles(library);
    const Definition& definition = find_top(library, top);

    FlatCircuit circuit;
    circuit.name = definition.name;
    circuit.file = file;
    circuit.nets = definition.ports;
    circuit.ports = static_cast<int>(definition.ports.size());
    std::vector<int> pins(definition.ports.size());
    std::iota(pins.begin(), pins.end(), 0);
    flatten(library, definition, "", pins, circuit);
    return circuit;
}

FlatCircuit read_netlist(const std::string& path, const std::string& top) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        fail(path, 0, "no such file");

    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail(path, 0, "cannot open");
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad())
        fail(path, 0, "read error");

    return parse_netlist(text, path, top);
}

// MERGING
FlatCircuit merge_parallel(const FlatCircuit& circuit, double tolerance) {
    std::map<std::tuple<std::string, int, int, int, int>, std::vector<std::size_t>> groups;
    for (std::size_t d = 0; d < circuit.devices.size(); ++d) {
        const FlatDevice& device = circuit.devices[d];
        groups[{upper_case(device.model), device.gate, device.bulk, std::min(device.drain, device.source),
                std::max(device.drain, device.source)}]
            .push_back(d);
    }

    // Every member lies within the tolerance of the shortest L of its cluster
    std::vector<std::vector<std::size_t>> clusters;
    for (auto& [key, members] : groups) {
        std::sort(members.begin(), members.end(), [&](std::size_t x, std::size_t y) {
            return std::make_pair(circuit.devices[x].l, x) < std::make_pair(circuit.devices[y].l, y);
        });
        const std::size_t first_cluster = clusters.size();
        for (std::size_t d : members) {
            if (clusters.size() == first_cluster ||
                !within_tolerance(circuit.devices[clusters.back().front()].l, circuit.devices[d].l, tolerance))
                clusters.emplace_back();
            clusters.back().push_back(d);
        }
    }

    std::vector<std::pair<std::size_t, FlatDevice>> merged;
    for (const auto& members : clusters) {
        const std::size_t first = *std::min_element(members.begin(), members.end());
        FlatDevice device = circuit.devices[first];
        device.l = circuit.devices[members.front()].l;
        device.w = 0;
        device.fingers = 0;
        for (std::size_t d : members) {
            device.w += circuit.devices[d].w;
            device.fingers += circuit.devices[d].fingers;
        }
        merged.emplace_back(first, device);
    }
    std::sort(merged.begin(), merged.end(),
              [](const auto& x, const auto& y) { return x.first < y.first; });

    FlatCircuit result = circuit;
    result.devices.clear();
    for (auto& entry : merged)
        result.devices.push_back(std::move(entry.second));
    return result;
}

// COMPARE
Comparison compare_circuits(const FlatCircuit& a, const FlatCircuit& b, const CompareOptions& options) {
    if (!(options.tolerance >= 0) || !std::isfinite(options.tolerance))
        throw std::invalid_argument("the tolerance must be zero or more");
    if (options.max_guesses < 0)
        throw std::invalid_argument("the guess limit must be zero or more");

    Comparison result;

    // PORTS
    std::map<std::string, std::string> ports[2];
    for (int port = 0; port < a.ports; ++port)
        ports[0][upper_case(a.nets[port])] = a.nets[port];
    for (int port = 0; port < b.ports; ++port)
        ports[1][upper_case(b.nets[port])] = b.nets[port];
    for (int s = 0; s < 2; ++s) {
        const char self = s == 0 ? 'A' : 'B', other = s == 0 ? 'B' : 'A';
        std::size_t shown = 0, hidden = 0;
        for (const auto& [key, name] : ports[s]) {
            if (ports[1 - s].count(key))
                continue;
            if (shown == report_limit) {
                ++hidden;
                continue;
            }
            ++shown;
            result.findings.push_back("port " + name + " of " + self + " has no counterpart in " + other);
        }
        if (hidden > 0)
            result.findings.push_back(std::to_string(hidden) + " more of " + self + " not listed");
    }
    if (!result.findings.empty())
        return result;

    // TOPOLOGY AND PARAMETERS
    const FlatCircuit merged_a = merge_parallel(a, options.tolerance);
    const FlatCircuit merged_b = merge_parallel(b, options.tolerance);
    Matcher full(merged_a, merged_b, options, true);
    const Outcome outcome = full.run();
    result.guesses = full.guesses();
    result.devices = static_cast<int>(merged_a.devices.size());
    result.nets = keep_used_nets(merged_a, 'A', 0).net_count();
    if (outcome == Outcome::found) {
        result.verdict = Verdict::match;
        return result;
    }
    if (outcome == Outcome::limit) {
        result.verdict = Verdict::undecided;
        return result;
    }

    // A topology-only pass pairs the devices, so that a parameter fault is reported as such
    result.findings = full.parameter_findings();
    if (result.findings.empty()) {
        Matcher shape(merged_a, merged_b, options, false);
        if (shape.run() == Outcome::found)
            result.findings = shape.parameter_differences();
        if (result.findings.empty())
            result.findings = shape.net_findings();
    }
    if (result.findings.empty())
        result.findings = full.net_findings();
    if (result.findings.empty())
        result.findings.push_back("every net and device has a candidate, but no pairing of all of them exists");
    return result;
}

}  // namespace pix
