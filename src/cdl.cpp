#include "cdl.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>
#include <system_error>

namespace pix {

namespace {

struct Statement {
    int line = 0;
    std::vector<std::string> tokens;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
    throw CdlError(file + ":" + std::to_string(line) + ": " + message);
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

// A '$' opens a comment only at the start of a field, so node names such as net$1 survive
std::string strip_inline_comment(const std::string& text) {
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
            return text.substr(0, i);
    }
    return text;
}

bool is_pininfo(const std::string& text) {
    const std::string key = "*.pininfo";
    if (text.size() < key.size() || lower(text.substr(0, key.size())) != key)
        return false;
    return text.size() == key.size() || std::isspace(static_cast<unsigned char>(text[key.size()]));
}

// LOGICAL STATEMENTS
std::vector<Statement> join_lines(const std::string& text, const std::string& file, int& last_line) {
    std::vector<Statement> statements;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();

        std::size_t start = raw.find_first_not_of(" \t");
        if (start == std::string::npos)
            continue;
        std::string body = raw.substr(start);

        if (body[0] == '*') {
            if (!is_pininfo(body))
                continue;
            statements.push_back({number, split(strip_inline_comment(body))});
            continue;
        }

        body = strip_inline_comment(body);
        if (body.find_first_not_of(" \t") == std::string::npos)
            continue;

        if (body[0] == '+') {
            if (statements.empty())
                fail(file, number, "continuation line with no statement before it");
            for (auto& token : split(body.substr(1)))
                statements.back().tokens.push_back(token);
            continue;
        }

        statements.push_back({number, split(body)});
    }

    last_line = number;
    return statements;
}

// NUMBERS
std::size_t scan_digits(const std::string& text, std::size_t pos) {
    while (pos < text.size() && std::isdigit(static_cast<unsigned char>(text[pos])))
        ++pos;
    return pos;
}

// Returns a length in um. The scale suffix is folded into the exponent before one
// from_chars call, so 740.00n comes out as the double nearest 0.74 and not 740 * 0.001.
double parse_length(const std::string& value, const std::string& key, const std::string& file, int line) {
    auto garbled = [&]() { fail(file, line, key + "=" + value + " is not a number"); };

    std::size_t pos = 0;
    if (pos < value.size() && (value[pos] == '+' || value[pos] == '-'))
        ++pos;
    std::size_t int_end = scan_digits(value, pos);
    std::size_t mantissa_end = int_end;
    bool has_digits = int_end > pos;
    if (mantissa_end < value.size() && value[mantissa_end] == '.') {
        std::size_t frac_end = scan_digits(value, mantissa_end + 1);
        has_digits = has_digits || frac_end > mantissa_end + 1;
        mantissa_end = frac_end;
    }
    if (!has_digits)
        garbled();

    long exponent = 0;
    std::size_t number_end = mantissa_end;
    if (number_end < value.size() && (value[number_end] == 'e' || value[number_end] == 'E')) {
        std::size_t exp_start = number_end + 1;
        if (exp_start < value.size() && (value[exp_start] == '+' || value[exp_start] == '-'))
            ++exp_start;
        std::size_t exp_end = scan_digits(value, exp_start);
        if (exp_end > exp_start) {
            if (exp_end - exp_start > 4)
                garbled();
            const char* first = value.data() + number_end + 1;
            if (*first == '+')
                ++first;
            std::from_chars(first, value.data() + exp_end, exponent);
            number_end = exp_end;
        }
    }

    const std::string suffix = lower(value.substr(number_end));
    int shift = 0;  // power of ten from the written unit to um
    if (suffix.empty())
        shift = 6;
    else if (suffix == "m")
        shift = 3;
    else if (suffix == "u")
        shift = 0;
    else if (suffix == "n")
        shift = -3;
    else if (suffix == "p")
        shift = -6;
    else if (suffix == "f")
        shift = -9;
    else
        garbled();

    std::size_t mantissa_start = value[0] == '+' ? 1 : 0;
    std::string scaled = value.substr(mantissa_start, mantissa_end - mantissa_start) + "e" +
                         std::to_string(exponent + shift);
    double result = 0;
    auto [end, error] = std::from_chars(scaled.data(), scaled.data() + scaled.size(), result);
    if (error != std::errc() || end != scaled.data() + scaled.size() || !std::isfinite(result))
        garbled();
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
        std::string key = lower(token.substr(0, equals));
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
    return ends_with(lower(model), "pmos");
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
    std::set<std::string> pininfo_given;

    for (const Statement& statement : statements) {
        const std::string& head = statement.tokens[0];
        const std::string keyword = lower(head);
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
                if (!port_names.insert(lower(port)).second)
                    fail(name, line, "port " + port + " is listed twice");
                subckt.ports.push_back({port, 'B'});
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
        if (!device_names.insert(lower(device.name)).second)
            fail(name, line, "device " + device.name + " is defined twice");
        subckt.devices.push_back(device);
    }

    if (state == State::before)
        fail(name, last_line, "no .SUBCKT");
    if (state == State::inside)
        fail(name, subckt_line, ".SUBCKT " + subckt.name + " has no .ENDS");

    return subckt;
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
