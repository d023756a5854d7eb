#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <string>
#include <vector>

#include "../cells/library.hpp"
#include "../cells/template.hpp"
#include "../geom/gds.hpp"
#include "../geom/lef.hpp"
#include "../geom/magic.hpp"

namespace fs = std::filesystem;
using namespace emcasc;

namespace {

const char* usage =
    "usage: emgen --out DIR [--views gds,mag,lef] [--cell NAME]...\n"
    "       emgen --list\n"
    "Writes DIR/gds/CELL.gds, DIR/mag/CELL.mag and DIR/lef/CELL.lef with DIR/lef/em7t.lef,\n"
    "or lists the library's cells.\n";

const std::string generatorName = "emgen (src/tools/emgen.cpp)";

std::set<std::string> splitViews(const std::string& list) {
  std::set<std::string> views;
  std::size_t start = 0;
  while (start <= list.size()) {
    std::size_t end = list.find(',', start);
    if (end == std::string::npos) end = list.size();
    std::string view = list.substr(start, end - start);
    if (view != "gds" && view != "mag" && view != "lef") throw std::runtime_error("unknown view '" + view + "'");
    views.insert(view);
    start = end + 1;
  }
  return views;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc == 2 && std::string(argv[1]) == "--list") {
      for (const auto& generator : cells::library()) std::cout << generator.name << "\n";
      return 0;
    }

    std::string out;
    std::set<std::string> views = {"gds", "mag", "lef"};
    std::set<std::string> only;
    for (int i = 1; i < argc; ++i) {
      std::string argument = argv[i];
      if (i + 1 >= argc) throw std::runtime_error("missing value after " + argument);
      if (argument == "--out") out = argv[++i];
      else if (argument == "--views") views = splitViews(argv[++i]);
      else if (argument == "--cell") only.insert(argv[++i]);
      else throw std::runtime_error("unknown argument " + argument);
    }
    if (out.empty()) throw std::runtime_error("no --out folder");

    for (const auto& name : only) {
      bool known = false;
      for (const auto& generator : cells::library()) known = known || generator.name == name;
      if (!known) throw std::runtime_error("no cell named " + name);
    }

    for (const auto& view : views) fs::create_directories(fs::path(out) / view);
    const geom::Site site = cells::Template::site();
    if (views.count("lef"))
      geom::writeText(geom::siteLefText(site, generatorName), (fs::path(out) / "lef" / (site.name + ".lef")).string());

    int written = 0;
    for (const auto& generator : cells::library()) {
      if (!only.empty() && !only.count(generator.name)) continue;
      geom::Cell cell = generator.build();
      cell.validate();
      fs::path base = fs::path(out);
      if (views.count("gds")) geom::writeGds(cell, (base / "gds" / (cell.name() + ".gds")).string());
      if (views.count("mag")) geom::writeMag(cell, (base / "mag" / (cell.name() + ".mag")).string());
      if (views.count("lef"))
        geom::writeText(geom::lefText(cell, generatorName), (base / "lef" / (cell.name() + ".lef")).string());
      ++written;
    }
    std::cout << "emgen: " << written << " cells written to " << out << "\n";
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "emgen: " << error.what() << "\n" << usage;
    return 1;
  }
}
