// libngspice session
#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <cstring>
#include <iostream>

namespace vetrace::spice {

namespace {

Session* active_session = nullptr;

int send_char(char* text, int, void* user) {
  static_cast<Session*>(user)->on_output(text ? text : "");
  return 0;
}

int send_status(char* text, int, void* user) {
  static_cast<Session*>(user)->on_status(text ? text : "");
  return 0;
}

int controlled_exit(int status, NG_BOOL unload, NG_BOOL quit, int, void* user) {
  static_cast<Session*>(user)->on_exit(status, unload, quit);
  return 0;
}

int background_thread(NG_BOOL running, int, void* user) {
  static_cast<Session*>(user)->on_background(running);
  return 0;
}

}  // namespace

const std::vector<double>& Vectors::at(const std::string& name) const {
  auto found = real.find(name);
  if (found == real.end()) throw SpiceError("vector " + name + " was not read");
  return found->second;
}

bool is_error_line(const std::string& line) {
  // ngspice prefixes its own messages with the stream name
  std::string text = line;
  if (text.rfind("stderr ", 0) == 0) text = text.substr(7);
  if (text.rfind("stdout ", 0) == 0) text = text.substr(7);
  static const char* markers[] = {"Error", "error:", "ERROR", "Fatal", "could not find a valid modelname",
                                  "Timestep too small", "singular matrix", "no such vector", "doAnalyses:",
                                  "simulation(s) aborted", "Unknown parameter", "unknown subckt",
                                  "no such command"};
  for (const char* marker : markers) {
    if (text.find(marker) != std::string::npos) return true;
  }
  return false;
}

Session::Session(const std::string& log_path, bool show_progress)
    : log_(log_path), show_progress_(show_progress) {
  if (!log_) throw SpiceError("cannot write the session log " + log_path);
  if (active_session) throw SpiceError("one ngspice session per process");
  active_session = this;

  // register every callback but the data streams
  if (ngSpice_Init(send_char, send_status, controlled_exit, nullptr, nullptr, background_thread, this) != 0) {
    throw SpiceError("ngSpice_Init failed");
  }
  command("set num_threads=1");
}

Session::~Session() {
  active_session = nullptr;
  if (show_progress_) std::cerr << "\n";
}

void Session::on_output(const std::string& line) {
  log_ << line << "\n";
  if (is_error_line(line)) {
    if (!error_seen_) first_error_ = line;
    error_seen_ = true;
  }
}

void Session::on_status(const std::string& line) {
  if (show_progress_) std::cerr << "\r  ngspice " << line << "          " << std::flush;
}

void Session::on_exit(int status, bool unload, bool quit) {
  log_ << "controlled exit, status " << status << (unload ? ", unload" : "") << (quit ? ", quit" : "") << "\n";
  exited_ = true;
  if (first_error_.empty()) first_error_ = "ngspice asked for a controlled exit, status " + std::to_string(status);
}

void Session::check(const std::string& what) {
  log_.flush();
  if (exited_ || error_seen_) {
    throw SpiceError(what + ": " + first_error_);
  }
}

void Session::command(const std::string& line) {
  if (exited_) throw SpiceError("ngspice has exited: " + first_error_);

  // every command runs in the foreground, so a running background thread means a stray bg_ command
  if (background_running_) throw SpiceError("ngspice's background thread is still running before: " + line);

  // judge each command on its own output
  error_seen_ = false;
  first_error_.clear();
  log_ << "> " << line << "\n";
  std::vector<char> buffer(line.begin(), line.end());
  buffer.push_back('\0');
  int status = ngSpice_Command(buffer.data());
  if (status != 0) {
    if (first_error_.empty()) first_error_ = "command returned " + std::to_string(status);
    error_seen_ = true;
  }
  check(line);
}

void Session::load(const std::vector<std::string>& deck_lines) {
  std::vector<std::vector<char>> storage;
  std::vector<char*> pointers;
  for (const auto& line : deck_lines) {
    storage.emplace_back(line.begin(), line.end());
    storage.back().push_back('\0');
  }
  for (auto& line : storage) pointers.push_back(line.data());
  pointers.push_back(nullptr);
  log_ << "> load " << deck_lines.size() << " lines\n";
  if (ngSpice_Circ(pointers.data()) != 0) {
    error_seen_ = true;
    if (first_error_.empty()) first_error_ = "ngSpice_Circ refused the deck";
  }
  check("loading the deck");
}

Vectors Session::run(const std::string& analysis, const std::vector<std::string>& vector_names) {
  command(analysis);
  run_count_++;

  // read while the plot is current
  Vectors result;
  for (const auto& name : vector_names) {
    std::vector<char> buffer(name.begin(), name.end());
    buffer.push_back('\0');
    pvector_info info = ngGet_Vec_Info(buffer.data());
    if (!info || info->v_length <= 0) throw SpiceError("no vector " + name + " after " + analysis);
    if (info->v_realdata) {
      result.real[name].assign(info->v_realdata, info->v_realdata + info->v_length);
    } else if (info->v_compdata) {
      auto& real = result.real[name];
      auto& imaginary = result.imaginary[name];
      for (int i = 0; i < info->v_length; i++) {
        real.push_back(info->v_compdata[i].cx_real);
        imaginary.push_back(info->v_compdata[i].cx_imag);
      }
    } else {
      throw SpiceError("vector " + name + " holds no data");
    }
  }

  // drop the plot, each one holds tens of MB
  command("destroy all");
  return result;
}

}  // namespace vetrace::spice
