// Playback log and edge check
#include "playback/log.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <sstream>

#include "playback/cut.h"
#include "playback/mode.h"
#include "files/files.h"

namespace vetrace::playback {

namespace {

// Reads one line against the testbench's formats
class LineReader {
 public:
  LineReader(const std::string& source_name, int number, const std::string& line)
      : where_(source_name + ":" + std::to_string(number) + ": "), line_(line), words_(files::words_of(line)) {}

  [[noreturn]] void reject(const std::string& why) const {
    throw PlaybackError(where_ + why + ": \"" + line_ + "\"");
  }

  std::size_t size() const { return words_.size(); }
  const std::string& word(std::size_t k) const { return words_.at(k); }

  // A fixed word at place k
  void expect(std::size_t k, const char* text) const {
    if (k >= words_.size() || words_[k] != text) reject(std::string("expected \"") + text + "\"");
  }

  // A time printed with %0.3f
  double time(std::size_t k) const {
    if (k >= words_.size()) reject("missing time");
    const std::string& text = words_[k];
    std::size_t point = text.find('.');
    bool digits = point != std::string::npos && point > 0 && point + 1 < text.size();
    for (std::size_t c = 0; digits && c < text.size(); ++c)
      if (c != point && !std::isdigit(static_cast<unsigned char>(text[c]))) digits = false;
    if (!digits) reject("\"" + text + "\" is not a time");
    return std::strtod(text.c_str(), nullptr);
  }

  // A logic value, one of `allowed`, in lower case
  char value(std::size_t k, const std::string& allowed) const {
    if (k >= words_.size()) reject("missing value");
    const std::string& text = words_[k];
    char c = text.size() == 1 ? static_cast<char>(std::tolower(static_cast<unsigned char>(text[0]))) : '?';
    if (allowed.find(c) == std::string::npos) reject("\"" + text + "\" is not one of " + allowed);
    return c;
  }

  void expect_size(std::size_t count) const {
    if (words_.size() != count) reject(std::to_string(words_.size()) + " words, not " + std::to_string(count));
  }

  const std::string& where() const { return where_; }

 private:
  std::string where_;
  std::string line_;
  std::vector<std::string> words_;
};

// "tb.v:64: $finish called at 750000 (1ps)"
bool is_finish_notice(const std::string& line) {
  std::size_t at = line.find(": $finish called at ");
  return at != std::string::npos && line.find(' ') > at && line.back() == ')';
}

std::string fixed(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

// Digits after the point that show one resolution step
int decimals_of(double resolution_ns) {
  if (!(resolution_ns > 0)) return 3;
  return std::max(0, static_cast<int>(std::ceil(-std::log10(resolution_ns) - 1e-9)));
}

// Edge from two PAD values; blank when either is x
std::string transition_name(char from, char to) {
  auto level = [](char value) -> char { return value == 'z' ? 'Z' : value; };
  if (from == 'x' || to == 'x' || from == to) return "";
  return std::string(1, level(from)) + level(to);
}

int slot_of(const std::string& edge) {
  for (std::size_t k = 0; k < edge_names.size(); ++k)
    if (edge == edge_names[k]) return static_cast<int>(k);
  return -1;
}

}  // namespace

PlaybackLog parse_log(const std::string& text, const std::string& source_name) {
  PlaybackLog log;
  enum class Part { before, inside, after } part = Part::before;
  bool mode_seen = false;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    LineReader reader(source_name, number, line);

    // Before the start only the mode may appear
    if (part == Part::before) {
      if (line.rfind("playback mode ", 0) == 0 && !mode_seen) {
        log.mode = line.substr(14);
        mode_seen = true;
        continue;
      }
      if (reader.size() > 1 && reader.word(0) == "playback" && reader.word(1) == "start") {
        if (!mode_seen) reader.reject("the start comes before the mode");
        reader.expect_size(9);
        log.start_ns = reader.time(2);
        reader.expect(3, "OE_N");
        log.start_oe_n = reader.value(4, "01");
        reader.expect(5, "OUT");
        log.start_out = reader.value(6, "01");
        reader.expect(7, "PAD");
        log.start_pad = reader.value(8, "01xz");
        part = Part::inside;
        continue;
      }
      reader.reject("not a line of the testbench");
    }

    // After the end only vvp's notice of $finish may appear
    if (part == Part::after) {
      if (is_finish_notice(line)) continue;
      reader.reject("not a line of the testbench");
    }

    // Inside, every line is an input change, a PAD change or the end
    if (reader.size() == 0) reader.reject("blank line");
    LogChange change;
    change.line = number;
    if (reader.word(0) == "input") {
      reader.expect_size(6);
      change.kind = LogChange::Kind::input;
      change.time_ns = reader.time(1);
      reader.expect(2, "OE_N");
      change.oe_n = reader.value(3, "01");
      reader.expect(4, "OUT");
      change.out = reader.value(5, "01");
    } else if (reader.word(0) == "edge") {
      reader.expect_size(4);
      change.kind = LogChange::Kind::pad;
      change.time_ns = reader.time(1);
      reader.expect(2, "PAD");
      change.pad = reader.value(3, "01xz");
    } else if (reader.word(0) == "playback" && reader.size() > 1 && reader.word(1) == "end") {
      reader.expect_size(5);
      log.end_ns = reader.time(2);
      reader.expect(3, "PAD");
      log.end_pad = reader.value(4, "01xz");
      part = Part::after;
      continue;
    } else {
      reader.reject("not a line of the testbench");
    }

    // Refuse time running back
    double previous = log.changes.empty() ? log.start_ns : log.changes.back().time_ns;
    if (change.time_ns < previous) reader.reject("time runs back");
    log.changes.push_back(change);
  }
  if (part == Part::before) throw PlaybackError(source_name + ": no \"playback start\" line; vvp stopped early");
  if (part == Part::inside) throw PlaybackError(source_name + ": no \"playback end\" line; vvp stopped early");
  return log;
}

bool Judgement::pass() const {
  if (!problems.empty() || edges.size() != driven_edges.size()) return false;
  for (const EdgeResult& edge : edges)
    if (!edge.pass) return false;
  return true;
}

bool delay_matches(double played_ns, double measured_ns, double resolution_ns) {
  if (!std::isfinite(played_ns) || !std::isfinite(measured_ns) || !(resolution_ns > 0)) return false;

  // Allow a millionth of a step for the decimal print of the played-back time
  return std::fabs(played_ns - measured_ns) < 0.5 * resolution_ns * (1 + 1e-6);
}

Judgement judge_log(const PlaybackLog& log, const std::array<double, 6>& measured, double resolution_ns) {
  Judgement judgement;
  int decimals = decimals_of(resolution_ns);
  char oe_n = log.start_oe_n, out = log.start_out, pad = log.start_pad;
  int open_index = -1;
  bool open_paired = false;
  auto open_edge = [&]() -> EdgeResult* { return open_index < 0 ? nullptr : &judgement.edges[open_index]; };

  // Close the open edge when the next input or the end comes
  auto close = [&]() {
    EdgeResult* open = open_edge();
    if (!open || open_paired) return;
    open->message = open->expected + " missing, measured " + fixed(open->measured_ns, decimals) +
                    " ns, FAILED: missing edge, PAD did not move after " + open->stimulus + " at " +
                    fixed(open->input_ns, 3) + " ns";
  };

  if (log.start_pad == 'x') judgement.problems.push_back("FAILED: PAD is x at the start");
  for (const LogChange& change : log.changes) {
    if (change.kind == LogChange::Kind::input) {
      close();

      // Name the stimulus and the edge it should give
      std::string stimulus, expected;
      if (change.oe_n != oe_n && change.out == out) {
        stimulus = std::string("OE_N ") + oe_n + "->" + change.oe_n + " with OUT " + out;
        expected = change.oe_n == '0' ? std::string("Z") + out : std::string(1, out) + "Z";
      } else if (change.out != out && change.oe_n == oe_n && oe_n == '0') {
        stimulus = std::string("OUT ") + out + "->" + change.out;
        expected = std::string(1, out) + change.out;
      } else {
        judgement.problems.push_back("FAILED: line " + std::to_string(change.line) +
                                     " moves both inputs, neither, or OUT with the driver off");
        open_index = -1;
        oe_n = change.oe_n;
        out = change.out;
        continue;
      }
      oe_n = change.oe_n;
      out = change.out;

      EdgeResult edge;
      edge.stimulus = stimulus;
      edge.expected = expected;
      edge.input_ns = change.time_ns;
      edge.measured_ns = measured[slot_of(expected)];
      judgement.edges.push_back(edge);
      open_index = static_cast<int>(judgement.edges.size()) - 1;
      open_paired = false;
      continue;
    }

    // Refuse a PAD change with no input change before it
    std::string at = fixed(change.time_ns, 3) + " ns";
    EdgeResult* open = open_edge();
    char from = pad;
    pad = change.pad;
    if (change.pad == 'x') {
      judgement.problems.push_back("FAILED: PAD went x at " + at);
      if (open && !open_paired) {
        open_paired = true;
        open->pad_ns = change.time_ns;
        open->message = open->expected + " measured " + fixed(open->measured_ns, decimals) +
                        " ns, FAILED: PAD went x at " + at;
      }
      continue;
    }
    if (!open || open_paired) {
      judgement.problems.push_back("FAILED: extra PAD change at " + at + " from " + from + " to " + change.pad);
      continue;
    }

    // Judge the edge
    open_paired = true;
    open->played = transition_name(from, change.pad);
    open->pad_ns = change.time_ns;
    open->delay_ns = change.time_ns - open->input_ns;
    std::string played = fixed(open->delay_ns, decimals) + " ns";
    std::string rounded = fixed(open->measured_ns, decimals) + " ns";
    if (open->played != open->expected) {
      std::string went = open->played.empty() ? std::string(1, from) + " to " + change.pad : open->played;
      open->message = open->expected + ": PAD went " + went + " after " + played + ", FAILED: wrong transition";
    } else if (!delay_matches(open->delay_ns, open->measured_ns, resolution_ns)) {
      std::ostringstream exact;
      exact << std::setprecision(9) << open->measured_ns;
      open->message = open->expected + " " + played + ", measured " + rounded + " (" + exact.str() +
                      " ns), FAILED: wrong value";
    } else {
      open->pass = true;
      open->message = open->expected + " " + played + ", measured " + rounded + ", pass";
    }
  }
  close();

  // Check the stimulus against the testbench's order
  std::string driven, wanted;
  for (const EdgeResult& edge : judgement.edges) driven += (driven.empty() ? "" : " ") + edge.expected;
  for (const char* edge : driven_edges) wanted += (wanted.empty() ? "" : " ") + std::string(edge);
  if (driven != wanted) {
    judgement.problems.push_back("FAILED: the log drives \"" + driven + "\", not the testbench's \"" + wanted + "\"");
  }
  if (log.end_pad != pad) judgement.problems.push_back("FAILED: PAD at the end differs from its last change");
  return judgement;
}

}  // namespace vetrace::playback
