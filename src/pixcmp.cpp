#include <charconv>
#include <cmath>
#include <exception>
#include <iostream>
#include <map>
#include <string>
#include <system_error>
#include <vector>

#include "netcmp.hpp"

namespace {

const char* usage = "usage: pixcmp [--tolerance REL] [--max-guesses N] [--top-a NAME] [--top-b NAME] A.spice B.spice\n";

// Exit codes
constexpr int match = 0;
constexpr int mismatch = 1;
constexpr int bad_input = 2;
constexpr int undecided = 3;

int usage_error(const std::string& message) {
    std::cerr << "pixcmp: " << message << "\n" << usage;
    return bad_input;
}

template <typename Number>
bool parse_whole(const std::string& text, Number& value) {
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return !text.empty() && error == std::errc() && end == text.data() + text.size();
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> values;
    std::vector<std::string> files;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--tolerance" || argument == "--max-guesses" || argument == "--top-a" ||
            argument == "--top-b") {
            if (i + 1 == argc)
                return usage_error(argument + " needs a value");
            if (!values.emplace(argument, argv[++i]).second)
                return usage_error(argument + " is given twice");
            continue;
        }
        if (argument.size() > 1 && argument[0] == '-')
            return usage_error("bad argument " + argument);
        files.push_back(argument);
    }
    if (files.size() != 2)
        return usage_error("two netlists are needed, " + std::to_string(files.size()) + " given");

    pix::CompareOptions options;
    if (values.count("--tolerance") &&
        (!parse_whole(values["--tolerance"], options.tolerance) || !std::isfinite(options.tolerance) ||
         options.tolerance < 0))
        return usage_error("--tolerance " + values["--tolerance"] + " is not a relative tolerance of zero or more");
    if (values.count("--max-guesses") &&
        (!parse_whole(values["--max-guesses"], options.max_guesses) || options.max_guesses < 0))
        return usage_error("--max-guesses " + values["--max-guesses"] + " is not a count of zero or more");

    try {
        const pix::FlatCircuit a = pix::read_netlist(files[0], values["--top-a"]);
        const pix::FlatCircuit b = pix::read_netlist(files[1], values["--top-b"]);
        const pix::Comparison result = pix::compare_circuits(a, b, options);

        switch (result.verdict) {
        case pix::Verdict::match:
            std::cout << "pixcmp: match (" << result.nets << " nets, " << result.devices << " devices)" << std::endl;
            return match;
        case pix::Verdict::undecided:
            std::cerr << "pixcmp: undecided after " << result.guesses << " guesses" << std::endl;
            return undecided;
        case pix::Verdict::mismatch:
            break;
        }
        std::cout << "pixcmp: mismatch\n";
        for (const std::string& line : result.findings)
            std::cout << line << "\n";
        std::cout << std::flush;
        return mismatch;
    } catch (const pix::NetlistError& error) {
        std::cerr << "pixcmp: " << error.what() << std::endl;
        return bad_input;
    } catch (const std::exception& error) {
        std::cerr << "pixcmp: " << error.what() << std::endl;
        return bad_input;
    }
}
