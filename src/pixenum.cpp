#include <exception>
#include <iostream>
#include <string>

#include "enumerate.hpp"

namespace {

const char* usage = "usage: pixenum --template TEMPLATE.toml --cell DIR\n";

}  // namespace

int main(int argc, char** argv) {
    std::string template_path, cell_dir;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "-h" || option == "--help") {
            std::cout << usage;
            return 0;
        }
        if ((option == "--template" || option == "--cell") && i + 1 < argc) {
            (option == "--template" ? template_path : cell_dir) = argv[++i];
            continue;
        }
        std::cerr << "pixenum: bad argument " << option << "\n" << usage;
        return 2;
    }
    if (template_path.empty() || cell_dir.empty()) {
        std::cerr << "pixenum: --template and --cell are both needed\n" << usage;
        return 2;
    }

    try {
        std::cout << pix::result_line(pix::enumerate_cell(template_path, cell_dir)) << std::endl;
    } catch (const std::exception& error) {
        std::cerr << "pixenum: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
