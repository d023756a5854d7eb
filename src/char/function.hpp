#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace emcasc::chr {

// A Boolean function in Liberty's syntax: ! ' & * | + ^, parentheses, 0 and 1.
class Function {
 public:
  Function() = default;
  explicit Function(const std::string& text);

  const std::string& text() const { return text_; }
  std::set<std::string> inputs() const;
  bool evaluate(const std::map<std::string, bool>& values) const;
  bool isConstant() const { return inputs().empty(); }

  std::string liberty() const;  // fully bracketed, Liberty operators
  std::string verilog() const;  // fully bracketed, Verilog operators

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

}  // namespace emcasc::chr
