#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <limits>
#include <map>
#include <sstream>
#include <system_error>

namespace pix {

namespace {

// A '$' opens a comment only at the start of a field, so node names such as net$1 survive
std::string strip_inline_comment(const std::string& text) {
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
            return text.substr(0, i);
    }
    return text;
}

std::size_t scan_digits(const std::string& text, std::size_t pos) {
    while (pos < text.size() && std::isdigit(static_cast<unsigned char>(text[pos])))
        ++pos;
    return pos;
}

}  // namespace

std::string lower_case(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string upper_case(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    return text;
}

std::vector<std::string> split_words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool is_pininfo(const std::string& text) {
    const std::string key = "*.pininfo";
    if (text.size() < key.size() || lower_case(text.substr(0, key.size())) != key)
        return false;
    return text.size() == key.size() || std::isspace(static_cast<unsigned char>(text[key.size()]));
}

// LOGICAL STATEMENTS
std::vector<Statement> join_statements(const std::string& text, const StatementRules& rules, int& last_line) {
    std::vector<Statement> statements;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();

        const std::size_t start = raw.find_first_not_of(" \t");
        if (start == std::string::npos)
            continue;
        std::string body = raw.substr(start);

        if (body[0] == '*') {
            if (rules.keep_pininfo && is_pininfo(body))
                statements.push_back({number, split_words(rules.inline_comments ? strip_inline_comment(body) : body)});
            continue;
        }

        if (rules.inline_comments)
            body = strip_inline_comment(body);
        if (body.find_first_not_of(" \t") == std::string::npos)
            continue;

        if (body[0] == '+') {
            if (statements.empty())
                throw SpiceLineError(number, "continuation line with no statement before it");
            for (auto& token : split_words(body.substr(1)))
                statements.back().tokens.push_back(token);
            continue;
        }

        statements.push_back({number, split_words(body)});
    }

    last_line = number;
    return statements;
}

// NUMBERS
double spice_number(const std::string& text, int unit_exponent, int max_scale) {
    const double garbled = std::numeric_limits<double>::quiet_NaN();

    std::size_t pos = 0;
    if (pos < text.size() && (text[pos] == '+' || text[pos] == '-'))
        ++pos;
    const std::size_t int_end = scan_digits(text, pos);
    std::size_t mantissa_end = int_end;
    bool has_digits = int_end > pos;
    if (mantissa_end < text.size() && text[mantissa_end] == '.') {
        const std::size_t frac_end = scan_digits(text, mantissa_end + 1);
        has_digits = has_digits || frac_end > mantissa_end + 1;
        mantissa_end = frac_end;
    }
    if (!has_digits)
        return garbled;

    long exponent = 0;
    std::size_t number_end = mantissa_end;
    if (number_end < text.size() && (text[number_end] == 'e' || text[number_end] == 'E')) {
        std::size_t digits = number_end + 1;
        const bool negative = digits < text.size() && text[digits] == '-';
        if (digits < text.size() && (text[digits] == '+' || text[digits] == '-'))
            ++digits;
        const std::size_t exp_end = scan_digits(text, digits);
        if (exp_end > digits) {
            if (exp_end - digits > 4)
                return garbled;
            std::from_chars(text.data() + digits, text.data() + exp_end, exponent);
            if (negative)
                exponent = -exponent;
            number_end = exp_end;
        }
    }

    static const std::map<std::string, int> scales = {{"", 0},   {"f", -15}, {"p", -12}, {"n", -9}, {"u", -6},
                                                       {"m", -3}, {"k", 3},   {"meg", 6}, {"g", 9},  {"t", 12}};
    const auto scale = scales.find(lower_case(text.substr(number_end)));
    if (scale == scales.end() || scale->second > max_scale)
        return garbled;

    const std::size_t mantissa_start = text[0] == '+' ? 1 : 0;
    const std::string scaled = text.substr(mantissa_start, mantissa_end - mantissa_start) + "e" +
                               std::to_string(exponent + scale->second - unit_exponent);
    double result = 0;
    const auto [end, error] = std::from_chars(scaled.data(), scaled.data() + scaled.size(), result);
    if (error != std::errc() || end != scaled.data() + scaled.size() || !std::isfinite(result))
        return garbled;
    return result;
}

}  // namespace pix
