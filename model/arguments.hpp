#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace goujon {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --name value pairs after the subcommand; every name given must be used
class Arguments {
public:
    Arguments(int count, char** words, int first);

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long whole(const std::string& name, long fallback) const;
    long whole(const std::string& name) const;

    // throws for a name that no subcommand asked for
    void check_all_used() const;

private:
    std::map<std::string, std::string> values_;
    mutable std::set<std::string> used_;
};

}  // namespace goujon
