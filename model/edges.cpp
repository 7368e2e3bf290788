#include "edges.hpp"

#include <cstdio>
#include <stdexcept>

namespace goujon {

void EdgeStream::write(const std::string& path, const std::string& comment) const {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# %s\n", comment.c_str());
    for (double time : times) std::fprintf(file, "%.16e\n", time);
    if (std::fclose(file) != 0) throw std::runtime_error(path + ": write failed");
}

}  // namespace goujon
