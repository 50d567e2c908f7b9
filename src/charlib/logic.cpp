// ============================================================================
// logic.cpp         Boolean functions of cell outputs
// ============================================================================
#include "charlib/logic.h"

#include <cctype>

namespace avid {

struct Function::Node {
    char op = 0;                 // 'v' name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool value = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

// ---- parser -----------------------------------------------------------------

class Parser {
  public:
    Parser(const std::string &text, std::set<std::string> &names) : text_(text), names_(names) {}

    std::shared_ptr<const Function::Node> whole() {
        auto node = either();
        skip();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

  private:
    using Node = Function::Node;

    [[noreturn]] void fail(const std::string &problem) {
        throw LogicError("function \"" + text_ + "\": " + problem + " at character " + std::to_string(at_ + 1));
    }
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }
    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }
    std::shared_ptr<const Node> join(char op, std::shared_ptr<const Node> left, std::shared_ptr<const Node> right) {
        auto node = std::make_shared<Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    // | binds loosest, then ^, then &, then !
    std::shared_ptr<const Node> either() {
        auto node = exclusive();
        while (take('|') || take('+'))
            node = join('|', node, exclusive());
        return node;
    }
    std::shared_ptr<const Node> exclusive() {
        auto node = both();
        while (take('^'))
            node = join('^', node, both());
        return node;
    }
    std::shared_ptr<const Node> both() {
        auto node = negated();
        while (take('&') || take('*'))
            node = join('&', node, negated());
        return node;
    }
    std::shared_ptr<const Node> negated() {
        if (take('!'))
            return join('!', negated(), nullptr);
        return atom();
    }
    std::shared_ptr<const Node> atom() {
        skip();
        if (take('(')) {
            auto node = either();
            if (!take(')'))
                fail("missing ')'");
            return node;
        }
        auto node = std::make_shared<Node>();
        if (at_ < text_.size() && (text_[at_] == '0' || text_[at_] == '1')) {
            node->op = 'c';
            node->value = text_[at_++] == '1';
            return node;
        }
        std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (start == at_)
            fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "missing operand");
        node->op = 'v';
        node->name = text_.substr(start, at_ - start);
        names_.insert(node->name);
        return node;
    }

    const std::string &text_;
    std::set<std::string> &names_;
    std::size_t at_ = 0;
};

bool evaluate(const Function::Node &node, const std::map<std::string, bool> &values) {
    switch (node.op) {
    case 'c': return node.value;
    case 'v': {
        auto it = values.find(node.name);
        if (it == values.end())
            throw LogicError("function input " + node.name + " has no value");
        return it->second;
    }
    case '!': return !evaluate(*node.left, values);
    case '&': return evaluate(*node.left, values) && evaluate(*node.right, values);
    case '|': return evaluate(*node.left, values) || evaluate(*node.right, values);
    default: return evaluate(*node.left, values) != evaluate(*node.right, values);
    }
}

} // namespace

Function Function::parse(const std::string &text) {
    Function f;
    f.text_ = text;
    Parser parser(text, f.inputs_);
    f.root_ = parser.whole();
    return f;
}

bool Function::eval(const std::map<std::string, bool> &values) const { return evaluate(*root_, values); }

std::string condition_text(const std::vector<std::string> &names, const std::map<std::string, bool> &state) {
    std::string text;
    for (const auto &name : names) {
        if (!text.empty())
            text += "&";
        text += (state.at(name) ? "" : "!") + name;
    }
    return text;
}

} // namespace avid
