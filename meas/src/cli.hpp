#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace zmeas {

// Runs one zmeas command (arguments without the program name) and returns
// the exit status: 0, or 2 after a message on err.
int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace zmeas
