#include "figures.hpp"

#include <stdexcept>

namespace goujon {

int figures(const Tables&, const std::string&) {
    throw std::runtime_error("figures: not ready");
}

}  // namespace goujon
