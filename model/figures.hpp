#pragma once

#include "tables.hpp"

#include <string>

namespace goujon {

// runs the model bench's scenarios and prints its figures; returns the exit status
int figures(const Tables& tables, const std::string& out);

}  // namespace goujon
