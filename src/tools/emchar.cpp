#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "../char/card.hpp"
#include "../char/corner.hpp"
#include "../char/deck.hpp"
#include "../char/model.hpp"
#include "../char/plan.hpp"
#include "../char/results.hpp"
#include "../char/runner.hpp"
#include "../char/text.hpp"
#include "../char/writers.hpp"

namespace fs = std::filesystem;
using namespace emcasc::chr;

namespace {

const char* usage =
    "usage: emchar --cards DIR --corners LIMITS.toml --netlists DIR --lef DIR --models LIB --out DIR\n"
    "              [--jobs N] [--simulator PATH] [--typical CORNER]\n"
    "Characterises every cell card of DIR at every corner and writes OUT/lib/emcasc__CORNER.lib,\n"
    "OUT/verilog/CELL.v and OUT/datasheets/CELL.md. Decks and logs go to OUT/char/CORNER/CELL.\n";

const std::string generatorName = "emchar (src/tools/emchar.cpp)";

// Written beside the target and renamed, so a failed run leaves no half file.
void writeText(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  fs::path partial = path;
  partial += ".partial";
  {
    std::ofstream stream(partial);
    stream << text;
    if (!stream) throw std::runtime_error("cannot write " + partial.string());
  }
  fs::rename(partial, path);
}

struct Options {
  std::string cards, corners, netlists, lef, models, out;
  std::string simulator = "ngspice";
  std::string typical = "tt";
  int jobs = 0;
};

Options parse(int argc, char** argv) {
  Options options;
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    if (i + 1 >= argc) throw std::runtime_error("missing value after " + argument);
    std::string value = argv[++i];
    if (argument == "--cards") options.cards = value;
    else if (argument == "--corners") options.corners = value;
    else if (argument == "--netlists") options.netlists = value;
    else if (argument == "--lef") options.lef = value;
    else if (argument == "--models") options.models = value;
    else if (argument == "--out") options.out = value;
    else if (argument == "--simulator") options.simulator = value;
    else if (argument == "--typical") options.typical = value;
    else if (argument == "--jobs") {
      char* end = nullptr;
      long jobs = std::strtol(value.c_str(), &end, 10);
      if (*end != '\0' || jobs < 1 || jobs > 256) throw std::runtime_error("--jobs takes a count from 1 to 256");
      options.jobs = static_cast<int>(jobs);
    } else {
      throw std::runtime_error("unknown argument " + argument);
    }
  }
  for (const auto& [value, name] : {std::make_pair(options.cards, "--cards"), std::make_pair(options.corners, "--corners"),
                                    std::make_pair(options.netlists, "--netlists"), std::make_pair(options.lef, "--lef"),
                                    std::make_pair(options.models, "--models"), std::make_pair(options.out, "--out")})
    if (value.empty()) throw std::runtime_error(std::string("no ") + name);
  if (options.jobs == 0) options.jobs = std::max(1u, std::thread::hardware_concurrency());
  return options;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Options options = parse(argc, argv);
    const fs::path out = options.out;

    // Outputs of an earlier run go first, so a failed run leaves none behind.
    for (const char* folder : {"lib", "verilog", "datasheets", "char"}) fs::remove_all(out / folder);
    if (!fs::is_regular_file(options.models)) throw std::runtime_error("no model library " + options.models);

    // CARDS AND CORNERS
    std::vector<CellCard> cards;
    std::vector<fs::path> paths;
    for (const auto& entry : fs::directory_iterator(options.cards))
      if (entry.path().extension() == ".toml") paths.push_back(entry.path());
    std::sort(paths.begin(), paths.end());
    for (const auto& path : paths) {
      CellCard card = readCard(path.string());
      if (card.name != path.stem().string())
        throw std::runtime_error(path.string() + " describes " + card.name + ", not " + path.stem().string());
      cards.push_back(card);
    }
    if (cards.empty()) throw std::runtime_error("no cell cards in " + options.cards);
    std::vector<Corner> corners = readCorners(options.corners);
    auto typical = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == options.typical; });
    if (typical == corners.end()) throw std::runtime_error("no corner named " + options.typical);
    std::rotate(corners.begin(), typical, typical + 1);

    // DECKS
    std::map<std::string, double> areas;
    std::vector<Job> jobs;
    std::map<std::string, Plan> plans;                    // by job label
    std::map<std::string, std::vector<std::string>> decks;  // job labels of each cell at a corner
    for (const auto& card : cards) {
      fs::path lef = fs::path(options.lef) / (card.name + ".lef");
      areas[card.name] = lefArea(readFile(lef.string(), "the LEF"), card.name);
      if (!card.hasLogic()) continue;
      fs::path netlist = fs::absolute(fs::path(options.netlists) / (card.name + ".spice"));
      std::vector<std::string> ports = subcktPorts(readFile(netlist.string(), "the netlist"), card.name);
      for (const auto& corner : corners) {
        // A flop's decks split by clock edge and a paired cell's by output, so two cores stay busy.
        std::vector<Plan> cornerPlans;
        if (card.kind == CellKind::Flop) cornerPlans = makeFlopPlans(card, corner);
        else if (card.outputPair) cornerPlans = splitByOutput(makePlan(card, corner));
        else cornerPlans = {makePlan(card, corner)};
        for (const auto& plan : cornerPlans) {
          Job job;
          job.label = card.name + " at " + corner.name;
          job.folder = (out / "char" / corner.name / card.name).string();
          if (card.kind == CellKind::Flop) {
            job.label += ", clock " + edgeName(plan.clockEdge);
            job.folder += "/" + edgeName(plan.clockEdge);
          }
          if (!plan.output.empty()) {
            job.label += ", output " + plan.output;
            job.folder += "/" + plan.output;
          }
          fs::create_directories(job.folder);
          writeText(fs::path(job.folder) / "deck.sp",
                    deckText(plan, netlist.string(), ports, fs::absolute(options.models).string()));
          plans.emplace(job.label, plan);
          decks[card.name + " at " + corner.name].push_back(job.label);
          jobs.push_back(job);
        }
      }
    }

    // RUNS
    std::size_t logicCells = 0;
    for (const auto& card : cards) logicCells += card.hasLogic();
    std::cout << "emchar: " << jobs.size() << " decks for " << logicCells << " cells at " << corners.size()
              << " corners, " << std::min<std::size_t>(options.jobs, jobs.size()) << " at once" << std::endl;
    std::map<std::string, Measures> measured;  // by job label
    std::map<std::string, CellModel> models;   // by cell and corner
    std::map<std::string, std::size_t> cornersDone;
    std::size_t cellsDone = 0;
    std::string failure;
    runJobs(jobs, options.simulator, options.jobs, [&](const Job& job, int finished) {
      try {
        const Plan& plan = plans.at(job.label);
        if (job.status != 0)
          throw std::runtime_error(job.label + ": ngspice exited with status " + std::to_string(job.status) +
                                   " (see " + job.folder + "/run.log)");
        measured[job.label] = readMeasures(plan, readFile((fs::path(job.folder) / "run.log").string(), "the log"));

        // A cell at a corner is built once all its decks are in.
        const std::string key = plan.card.name + " at " + plan.corner.name;
        bool complete = true;
        for (const auto& label : decks.at(key)) complete = complete && measured.count(label);
        if (complete) {
          const auto& labels = decks.at(key);
          if (plan.card.kind == CellKind::Flop) {
            models.emplace(key, buildFlopModel(plans.at(labels[0]), measured.at(labels[0]), plans.at(labels[1]),
                                               measured.at(labels[1]), areas.at(plan.card.name)));
          } else if (plan.paired()) {
            // Both decks number their arcs as the whole plan does, so their measures join.
            Measures joined;
            for (const auto& label : labels)
              for (const auto& [name, value] : measured.at(label))
                if (name != "end") joined[name] = value;
            models.emplace(key, buildModel(makePlan(plan.card, plan.corner), joined, areas.at(plan.card.name)));
          } else {
            models.emplace(key, buildModel(plan, measured.at(job.label), areas.at(plan.card.name)));
          }
          if (++cornersDone[plan.card.name] == corners.size()) ++cellsDone;
        }
        std::cout << "emchar: " << job.label << " done, " << finished << " of " << jobs.size() << " decks, "
                  << cellsDone << " of " << logicCells << " cells" << std::endl;
        return true;
      } catch (const std::exception& error) {
        failure = error.what();
        return false;
      }
    });
    if (!failure.empty()) throw std::runtime_error(failure + "; no Liberty was written");

    // VIEWS
    for (const auto& corner : corners) {
      std::vector<CellModel> cells;
      for (const auto& card : cards)
        cells.push_back(card.hasLogic() ? models.at(card.name + " at " + corner.name)
                                        : physicalModel(card, corner, areas.at(card.name)));
      writeText(out / "lib" / ("emcasc__" + corner.name + ".lib"),
                libertyText("emcasc__" + corner.name, corner, cells, generatorName));
    }
    const std::string typicalLiberty = "lib/emcasc__" + corners.front().name + ".lib";
    for (const auto& card : cards) {
      CellModel model = card.hasLogic() ? models.at(card.name + " at " + corners.front().name)
                                        : physicalModel(card, corners.front(), areas.at(card.name));
      writeText(out / "verilog" / (card.name + ".v"), verilogText(model, generatorName, typicalLiberty));
      if (!card.hasLogic()) continue;
      std::vector<CellModel> sheets;
      for (const auto& corner : corners) sheets.push_back(models.at(card.name + " at " + corner.name));
      writeText(out / "datasheets" / (card.name + ".md"),
                datasheetText(sheets, generatorName, (out / "char" / "{corner}" / "{cell}" / "deck.sp").string()));
    }
    std::cout << "emchar: " << corners.size() << " Liberty files, " << cards.size() << " Verilog models and "
              << logicCells << " datasheets written to " << out.string() << std::endl;
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "emchar: " << error.what() << "\n";
    if (argc < 2) std::cerr << usage;
    return 1;
  }
}
