#pragma once

#include <functional>
#include <string>
#include <vector>

namespace emcasc::chr {

struct Job {
  std::string label;   // "em_inv_1 at tt"
  std::string folder;  // holds deck.sp; ngspice writes run.log there
  int status = -1;     // exit status, or -1 if it did not exit normally
};

// Runs every job's deck with `simulator -b deck.sp`, at most `parallel` at once, each in its
// own folder with one thread. Calls `done` after each, in the order they end; when it
// returns false, the jobs still running are stopped and no more start.
void runJobs(std::vector<Job>& jobs, const std::string& simulator, int parallel,
             const std::function<bool(const Job&, int finished)>& done);

}  // namespace emcasc::chr
