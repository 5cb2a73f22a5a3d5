#pragma once

namespace pix {

// The project folder that pixgen was built from
const char* source_dir();

}  // namespace pix
