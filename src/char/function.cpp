#include "function.hpp"

#include <cctype>
#include <stdexcept>

namespace emcasc::chr {

struct Function::Node {
  enum class Kind { Constant, Variable, Not, And, Or, Xor } kind = Kind::Constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    NodePtr node = parseOr();
    skipSpace();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

 private:
  const std::string& text_;
  std::size_t position_ = 0;

  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error("function '" + text_ + "': " + message + " at character " +
                             std::to_string(position_ + 1));
  }

  void skipSpace() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool accept(char symbol) {
    skipSpace();
    if (position_ < text_.size() && text_[position_] == symbol) {
      ++position_;
      return true;
    }
    return false;
  }

  static NodePtr binary(Function::Node::Kind kind, NodePtr left, NodePtr right) {
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePtr parseOr() {
    NodePtr node = parseXor();
    while (accept('|') || accept('+')) node = binary(Function::Node::Kind::Or, node, parseXor());
    return node;
  }

  NodePtr parseXor() {
    NodePtr node = parseAnd();
    while (accept('^')) node = binary(Function::Node::Kind::Xor, node, parseAnd());
    return node;
  }

  // Liberty also reads juxtaposition (A B) as AND.
  NodePtr parseAnd() {
    NodePtr node = parseNot();
    for (;;) {
      if (accept('&') || accept('*')) {
        node = binary(Function::Node::Kind::And, node, parseNot());
        continue;
      }
      skipSpace();
      if (position_ < text_.size() && startsOperand(text_[position_])) {
        node = binary(Function::Node::Kind::And, node, parseNot());
        continue;
      }
      return node;
    }
  }

  static bool startsOperand(char symbol) {
    return symbol == '(' || symbol == '!' || symbol == '0' || symbol == '1' || std::isalpha(static_cast<unsigned char>(symbol)) ||
           symbol == '_';
  }

  NodePtr parseNot() {
    if (accept('!')) {
      auto node = std::make_shared<Function::Node>();
      node->kind = Function::Node::Kind::Not;
      node->left = parseNot();
      return node;
    }
    NodePtr node = parsePrimary();
    while (accept('\'')) {
      auto inverted = std::make_shared<Function::Node>();
      inverted->kind = Function::Node::Kind::Not;
      inverted->left = node;
      node = inverted;
    }
    return node;
  }

  NodePtr parsePrimary() {
    skipSpace();
    if (position_ >= text_.size()) fail("expression ends early");
    if (accept('(')) {
      NodePtr node = parseOr();
      if (!accept(')')) fail("missing ')'");
      return node;
    }
    char symbol = text_[position_];
    auto node = std::make_shared<Function::Node>();
    if (symbol == '0' || symbol == '1') {
      ++position_;
      node->kind = Function::Node::Kind::Constant;
      node->value = symbol == '1';
      return node;
    }
    if (std::isalpha(static_cast<unsigned char>(symbol)) || symbol == '_') {
      std::size_t start = position_;
      while (position_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
        ++position_;
      node->kind = Function::Node::Kind::Variable;
      node->name = text_.substr(start, position_ - start);
      return node;
    }
    fail("unexpected '" + std::string(1, symbol) + "'");
  }
};

void collect(const Function::Node& node, std::set<std::string>& names) {
  if (node.kind == Function::Node::Kind::Variable) names.insert(node.name);
  if (node.left) collect(*node.left, names);
  if (node.right) collect(*node.right, names);
}

bool evaluateNode(const Function::Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Function::Node::Kind::Constant:
      return node.value;
    case Function::Node::Kind::Variable: {
      auto found = values.find(node.name);
      if (found == values.end()) throw std::runtime_error("no value for input " + node.name);
      return found->second;
    }
    case Function::Node::Kind::Not:
      return !evaluateNode(*node.left, values);
    case Function::Node::Kind::And:
      return evaluateNode(*node.left, values) && evaluateNode(*node.right, values);
    case Function::Node::Kind::Or:
      return evaluateNode(*node.left, values) || evaluateNode(*node.right, values);
    case Function::Node::Kind::Xor:
      return evaluateNode(*node.left, values) != evaluateNode(*node.right, values);
  }
  return false;
}

struct Symbols {
  const char* notSign;
  const char* andSign;
  const char* orSign;
  const char* xorSign;
  const char* zero;
  const char* one;
};

std::string render(const Function::Node& node, const Symbols& symbols) {
  switch (node.kind) {
    case Function::Node::Kind::Constant:
      return node.value ? symbols.one : symbols.zero;
    case Function::Node::Kind::Variable:
      return node.name;
    case Function::Node::Kind::Not:
      return std::string(symbols.notSign) + render(*node.left, symbols);
    case Function::Node::Kind::And:
      return "(" + render(*node.left, symbols) + symbols.andSign + render(*node.right, symbols) + ")";
    case Function::Node::Kind::Or:
      return "(" + render(*node.left, symbols) + symbols.orSign + render(*node.right, symbols) + ")";
    case Function::Node::Kind::Xor:
      return "(" + render(*node.left, symbols) + symbols.xorSign + render(*node.right, symbols) + ")";
  }
  return "";
}

}  // namespace

Function::Function(const std::string& text) : root_(Parser(text).parse()), text_(text) {}

std::set<std::string> Function::inputs() const {
  std::set<std::string> names;
  if (root_) collect(*root_, names);
  return names;
}

bool Function::evaluate(const std::map<std::string, bool>& values) const {
  if (!root_) throw std::runtime_error("empty function");
  return evaluateNode(*root_, values);
}

std::string Function::liberty() const {
  if (!root_) throw std::runtime_error("empty function");
  return render(*root_, {"!", "&", "|", "^", "0", "1"});
}

std::string Function::verilog() const {
  if (!root_) throw std::runtime_error("empty function");
  return render(*root_, {"~", " & ", " | ", " ^ ", "1'b0", "1'b1"});
}

}  // namespace emcasc::chr
