#include "cdl.hpp"

#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <system_error>

namespace pix {

namespace {

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
    throw CdlError(file + ":" + std::to_string(line) + ": " + message);
}

// LOGICAL STATEMENTS
std::vector<Statement> join_lines(const std::string& text, const std::string& file, int& last_line) {
    try {
        return join_statements(text, StatementRules{true, true}, last_line);
    } catch (const SpiceLineError& error) {
        fail(file, error.line, error.what());
    }
}

// NUMBERS
// Returns a length in um
double parse_length(const std::string& value, const std::string& key, const std::string& file, int line) {
    const double result = spice_number(value, -6, 0);
    if (std::isnan(result))
        fail(file, line, key + "=" + value + " is not a number");
    if (result <= 0)
        fail(file, line, key + "=" + value + " must be greater than zero");
    return result;
}

int parse_count(const std::string& value, const std::string& key, const std::string& file, int line) {
    int result = 0;
    auto [end, error] = std::from_chars(value.data(), value.data() + value.size(), result);
    if (value.empty() || error != std::errc() || end != value.data() + value.size() || result <= 0)
        fail(file, line, key + "=" + value + " is not a positive integer");
    return result;
}

// Kept in double, because lround has no defined result for absurd widths such as w=1e300
double nanometres(double um) {
    return std::round(um * 1000.0);
}

// LIMITS
void check_limits(const CdlLimits& limits, const std::string& file) {
    if (limits.nmos_model.empty() || limits.pmos_model.empty() || limits.nmos_model == limits.pmos_model)
        fail(file, 0, "limits need two distinct model names");

    // is_pmos() goes by the model name alone, so the limits must agree with it
    Mosfet probe;
    probe.model = limits.pmos_model;
    if (!probe.is_pmos())
        fail(file, 0, "PMOS model " + limits.pmos_model + " does not end in pmos");
    probe.model = limits.nmos_model;
    if (probe.is_pmos())
        fail(file, 0, "NMOS model " + limits.nmos_model + " ends in pmos");

    if (!(nanometres(limits.gate_length) > 0)) fail(file, 0, "limits need a gate length of at least 1 nm");
}

// DEVICES
Mosfet parse_mosfet(const Statement& statement, const std::string& file, const CdlLimits& limits) {
    const auto& tokens = statement.tokens;
    const int line = statement.line;

    std::size_t positional = 0;
    while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos)
        ++positional;
    if (positional < 6)
        fail(file, line, tokens[0] + " needs drain, gate, source, bulk and model");
    if (positional > 6)
        fail(file, line, tokens[0] + " has an unexpected field " + tokens[6]);

    Mosfet device;
    device.name = tokens[0];
    device.drain = tokens[1];
    device.gate = tokens[2];
    device.source = tokens[3];
    device.bulk = tokens[4];
    device.model = tokens[5];
    device.line = line;

    if (device.model != limits.nmos_model && device.model != limits.pmos_model)
        fail(file, line, device.name + " uses unknown model " + device.model);

    std::set<std::string> seen;
    for (std::size_t i = 6; i < tokens.size(); ++i) {
        const std::string& token = tokens[i];
        std::size_t equals = token.find('=');
        if (equals == std::string::npos)
            fail(file, line, device.name + " has field " + token + " among its parameters");
        std::string key = lower_case(token.substr(0, equals));
        std::string value = token.substr(equals + 1);
        if (value.empty())
            fail(file, line, device.name + " parameter " + key + " has no value");
        if (!seen.insert(key).second)
            fail(file, line, device.name + " gives " + key + " twice");

        if (key == "w")
            device.w = parse_length(value, key, file, line);
        else if (key == "l")
            device.l = parse_length(value, key, file, line);
        else if (key == "ng")
            device.ng = parse_count(value, key, file, line);
        else if (key == "m") {
            if (parse_count(value, key, file, line) != 1)
                fail(file, line, device.name + " has m=" + value + ", use ng for fingers");
        } else
            fail(file, line, device.name + " has unknown parameter " + key);
    }

    if (!seen.count("w"))
        fail(file, line, device.name + " has no w");
    if (!seen.count("l"))
        fail(file, line, device.name + " has no l");

    if (nanometres(device.l) != nanometres(limits.gate_length)) {
        std::ostringstream message;
        message << device.name << " has l=" << device.l << " um, only " << limits.gate_length << " um is allowed";
        fail(file, line, message.str());
    }

    return device;
}

// PORTS
void parse_pininfo(const Statement& statement, const std::string& file, Subckt& subckt, std::set<std::string>& given) {
    if (statement.tokens.size() < 2)
        fail(file, statement.line, "*.PININFO names no pins");

    for (std::size_t i = 1; i < statement.tokens.size(); ++i) {
        const std::string& token = statement.tokens[i];
        std::size_t colon = token.rfind(':');
        if (colon == std::string::npos || colon == 0)
            fail(file, statement.line, "pin " + token + " is not NAME:DIRECTION");
        std::string name = token.substr(0, colon);
        std::string direction = token.substr(colon + 1);
        if (direction != "I" && direction != "O" && direction != "B")
            fail(file, statement.line, "pin " + name + " has direction " + direction + ", not I, O or B");

        auto port = std::find_if(subckt.ports.begin(), subckt.ports.end(),
                                 [&](const PortInfo& info) { return info.name == name; });
        if (port == subckt.ports.end())
            fail(file, statement.line, "pin " + name + " is not a port of " + subckt.name);
        if (!given.insert(name).second)
            fail(file, statement.line, "pin " + name + " is given twice");
        port->direction = direction[0];
    }
}

}  // namespace

bool Mosfet::is_pmos() const {
    return ends_with(lower_case(model), "pmos");
}

Subckt parse_cdl(const std::string& text, const std::string& name, const CdlLimits& limits) {
    check_limits(limits, name);

    int last_line = 0;
    const std::vector<Statement> statements = join_lines(text, name, last_line);

    enum class State { before, inside, after };
    State state = State::before;
    int subckt_line = 0;
    Subckt subckt;
    subckt.file = name;
    std::set<std::string> device_names;
    std::map<std::string, std::string> net_spellings;  // each net folded to lower case, as first written
    std::set<std::string> pininfo_given;

    for (const Statement& statement : statements) {
        const std::string& head = statement.tokens[0];
        const std::string keyword = lower_case(head);
        const int line = statement.line;

        if (keyword == ".subckt") {
            if (state != State::before)
                fail(name, line, "second .SUBCKT, a file holds exactly one");
            if (statement.tokens.size() < 2)
                fail(name, line, ".SUBCKT has no name");
            subckt.name = statement.tokens[1];
            std::set<std::string> port_names;
            for (std::size_t i = 2; i < statement.tokens.size(); ++i) {
                const std::string& port = statement.tokens[i];
                if (port.find('=') != std::string::npos)
                    fail(name, line, ".SUBCKT parameter " + port + " is not supported");
                if (!port_names.insert(lower_case(port)).second)
                    fail(name, line, "port " + port + " is listed twice");
                subckt.ports.push_back({port, 'B'});
                net_spellings.emplace(lower_case(port), port);
            }
            state = State::inside;
            subckt_line = line;
            continue;
        }

        if (keyword == ".ends") {
            if (state != State::inside)
                fail(name, line, ".ENDS without .SUBCKT");
            if (statement.tokens.size() > 2)
                fail(name, line, ".ENDS has extra fields");
            if (statement.tokens.size() == 2 && statement.tokens[1] != subckt.name)
                fail(name, line, ".ENDS " + statement.tokens[1] + " does not close " + subckt.name);
            state = State::after;
            continue;
        }

        if (is_pininfo(keyword)) {
            if (state != State::inside)
                fail(name, line, "*.PININFO outside .SUBCKT and .ENDS");
            parse_pininfo(statement, name, subckt, pininfo_given);
            continue;
        }

        if (head[0] == '.')
            fail(name, line, "statement " + head + " is not supported");
        if (!std::isalpha(static_cast<unsigned char>(head[0])))
            fail(name, line, "cannot parse statement " + head);
        if (keyword[0] != 'm')
            fail(name, line, "device " + head + " is not a MOSFET, only M devices are supported");
        if (state != State::inside)
            fail(name, line, "device " + head + " outside .SUBCKT and .ENDS");

        Mosfet device = parse_mosfet(statement, name, limits);
        if (!device_names.insert(lower_case(device.name)).second)
            fail(name, line, "device " + device.name + " is defined twice");
        // SPICE reads node names without case, so y and Y are one net to every other tool
        for (const std::string& net : {device.drain, device.gate, device.source, device.bulk}) {
            const auto [spelt, added] = net_spellings.emplace(lower_case(net), net);
            if (!added && spelt->second != net)
                fail(name, line, "nets " + spelt->second + " and " + net +
                                     " differ only in case, which SPICE reads as one net");
        }
        subckt.devices.push_back(device);
    }

    if (state == State::before)
        fail(name, last_line, "no .SUBCKT");
    if (state == State::inside)
        fail(name, subckt_line, ".SUBCKT " + subckt.name + " has no .ENDS");

    return subckt;
}

void check_gates_driven(const Subckt& subckt) {
    std::set<std::string> driven;
    for (const PortInfo& port : subckt.ports) driven.insert(lower_case(port.name));
    for (const Mosfet& device : subckt.devices) {
        driven.insert(lower_case(device.source));
        driven.insert(lower_case(device.drain));
    }
    for (const Mosfet& device : subckt.devices)
        if (!driven.count(lower_case(device.gate)))
            fail(subckt.file, device.line,
                 device.name + " has its gate on net " + device.gate +
                     ", which is no port and no source or drain of any device");
}

Subckt read_cdl(const std::string& path, const CdlLimits& limits) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        fail(path, 0, "no such file");

    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail(path, 0, "cannot open");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad())
        fail(path, 0, "read error");

    return parse_cdl(text, path, limits);
}

}  // namespace pix
