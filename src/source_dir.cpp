#include "source_dir.hpp"

namespace pix {

const char* source_dir() { return PIX_SOURCE_DIR; }

}  // namespace pix
