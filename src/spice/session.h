// libngspice session
#pragma once

#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace vetrace::spice {

struct SpiceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Real vectors of one analysis, read while its plot was current
struct Vectors {
  std::map<std::string, std::vector<double>> real;
  std::map<std::string, std::vector<double>> imaginary;
  const std::vector<double>& at(const std::string& name) const;
};

// One ngspice instance per process, since libngspice keeps global state.
class Session {
 public:
  explicit Session(const std::string& log_path, bool show_progress = true);
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void load(const std::vector<std::string>& deck_lines);
  void command(const std::string& line);
  Vectors run(const std::string& analysis, const std::vector<std::string>& vector_names);
  int runs() const { return run_count_; }

  // callbacks
  void on_output(const std::string& line);
  void on_status(const std::string& line);
  void on_exit(int status, bool unload, bool quit);
  void on_background(bool running) { background_running_ = running; }
  bool background_running() const { return background_running_; }

 private:
  void check(const std::string& what);

  std::ofstream log_;
  bool show_progress_;
  bool error_seen_ = false;
  bool exited_ = false;
  bool background_running_ = false;
  std::string first_error_;
  int run_count_ = 0;
};

// Lines that ngspice prints for a failed command
bool is_error_line(const std::string& line);

}  // namespace vetrace::spice
