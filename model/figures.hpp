#pragma once

#include "tables.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace goujon {

// runs the model bench's scenarios and prints its figures; returns the exit status
int figures(const Tables& tables, const NoiseTables& noise, const std::string& out);

// index of the largest value, the first of equal ones
std::size_t largest(const std::vector<double>& values);

}  // namespace goujon
