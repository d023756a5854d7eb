#include "runner.hpp"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <stdexcept>

namespace emcasc::chr {

namespace {

volatile std::sig_atomic_t stopSignal = 0;

void onStop(int signal) { stopSignal = signal; }

void stopAll(const std::map<pid_t, std::size_t>& running) {
  int status = 0;
  for (const auto& [pid, index] : running) {
    (void)index;
    kill(pid, SIGTERM);
  }
  for (const auto& [pid, index] : running) {
    (void)index;
    waitpid(pid, &status, 0);
  }
}

pid_t start(const Job& job, const std::string& simulator) {
  // ngspice reads .spiceinit from the folder it starts in.
  std::ofstream init(job.folder + "/.spiceinit");
  init << "set num_threads=1\n";
  init.close();
  if (!init) throw std::runtime_error("cannot write " + job.folder + "/.spiceinit");

  pid_t pid = fork();
  if (pid < 0) throw std::runtime_error(std::string("fork failed: ") + std::strerror(errno));
  if (pid == 0) {
    if (chdir(job.folder.c_str()) != 0) _exit(126);
    int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log < 0) _exit(126);
    dup2(log, STDOUT_FILENO);
    dup2(log, STDERR_FILENO);
    close(log);
    int null = open("/dev/null", O_RDONLY);
    if (null >= 0) {
      dup2(null, STDIN_FILENO);
      close(null);
    }
    setenv("OMP_NUM_THREADS", "1", 1);
    execlp(simulator.c_str(), simulator.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
    _exit(127);
  }
  return pid;
}

}  // namespace

void runJobs(std::vector<Job>& jobs, const std::string& simulator, int parallel,
             const std::function<bool(const Job&, int finished)>& done) {
  if (parallel < 1) parallel = 1;
  std::map<pid_t, std::size_t> running;

  // An interrupt or a kill stops the decks too, which do not share emchar's process group
  // when a caller such as `timeout` signals emchar alone.
  struct sigaction action = {};
  action.sa_handler = onStop;
  sigemptyset(&action.sa_mask);
  stopSignal = 0;
  sigaction(SIGINT, &action, nullptr);
  sigaction(SIGTERM, &action, nullptr);

  std::size_t next = 0;
  int finished = 0;
  while (next < jobs.size() || !running.empty()) {
    while (next < jobs.size() && static_cast<int>(running.size()) < parallel) {
      running[start(jobs[next], simulator)] = next;
      ++next;
    }
    int status = 0;
    pid_t pid = waitpid(-1, &status, 0);
    if (stopSignal) {
      stopAll(running);
      throw std::runtime_error("stopped by signal " + std::to_string(stopSignal));
    }
    if (pid < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("waitpid failed: ") + std::strerror(errno));
    }
    auto found = running.find(pid);
    if (found == running.end()) continue;
    Job& job = jobs[found->second];
    running.erase(found);
    job.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    ++finished;
    if (!done(job, finished)) {
      stopAll(running);
      return;
    }
  }
}

}  // namespace emcasc::chr
