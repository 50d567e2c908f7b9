// ============================================================================
// logic.h           Boolean functions of cell outputs
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace avid {

class LogicError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// A function as Liberty writes it: names, 0, 1, ! & | ^ and parentheses.
class Function {
  public:
    static Function parse(const std::string &text);

    bool eval(const std::map<std::string, bool> &values) const;
    const std::set<std::string> &inputs() const { return inputs_; }
    const std::string &text() const { return text_; }

    struct Node;

  private:
    std::shared_ptr<const Node> root_;
    std::set<std::string> inputs_;
    std::string text_;
};

// Liberty condition that holds exactly in one state, such as "A&!B".
std::string condition_text(const std::vector<std::string> &names, const std::map<std::string, bool> &state);

} // namespace avid
