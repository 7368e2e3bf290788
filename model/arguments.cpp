#include "arguments.hpp"

#include <cmath>
#include <cstdlib>

namespace goujon {

Arguments::Arguments(int count, char** words, int first) {
    for (int i = first; i < count; i += 2) {
        std::string name = words[i];
        if (name.size() < 3 || name.compare(0, 2, "--") != 0) throw UsageError("expected an option, found " + name);
        if (i + 1 >= count) throw UsageError(name + " needs a value");
        if (!values_.emplace(name.substr(2), words[i + 1]).second) throw UsageError(name + " given twice");
    }
}

std::string Arguments::text(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw UsageError("--" + name + " is required");
    used_.insert(name);
    return found->second;
}

std::string Arguments::text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Arguments::number(const std::string& name) const {
    std::string value = text(name);
    char* end = nullptr;
    double result = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(result))
        throw UsageError("--" + name + " is not a number: " + value);
    return result;
}

double Arguments::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Arguments::whole(const std::string& name) const {
    double value = number(name);
    if (std::round(value) != value) throw UsageError("--" + name + " is not a whole number");
    return long(value);
}

long Arguments::whole(const std::string& name, long fallback) const {
    return has(name) ? whole(name) : fallback;
}

void Arguments::check_all_used() const {
    for (const auto& entry : values_)
        if (!used_.count(entry.first)) throw UsageError("unknown option --" + entry.first);
}

}  // namespace goujon
