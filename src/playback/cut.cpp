// Cut of a pad's kit module
#include "playback/cut.h"

#include <cctype>
#include <cstddef>

#include "files/files.h"
#include "verilog/reader.h"

namespace vetrace::playback {

namespace {

bool starts_identifier(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

bool continues_identifier(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

bool is_blank(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

// One word of the text with its place
struct Word {
  std::string text;
  std::size_t begin = 0;
  std::size_t end = 0;
};

// Walks the words of preprocessed Verilog, passing over strings, based numbers and directives
class WordScanner {
 public:
  explicit WordScanner(const std::string& text) : text_(text) {}

  bool next(Word& word) {
    while (position_ < text_.size()) {
      char c = text_[position_];

      // Skip a string literal with its escapes
      if (c == '"') {
        ++position_;
        while (position_ < text_.size() && text_[position_] != '"' && text_[position_] != '\n') {
          if (text_[position_] == '\\') ++position_;
          ++position_;
        }
        ++position_;
        continue;
      }

      // Skip the digits of a based number such as 8'hff, which would read as a word
      if (c == '\'') {
        ++position_;
        if (position_ < text_.size() && (text_[position_] == 's' || text_[position_] == 'S')) ++position_;
        while (position_ < text_.size() && continues_identifier(text_[position_])) ++position_;
        continue;
      }

      // Skip an escaped identifier and a directive with its name
      if (c == '\\' || c == '`') {
        ++position_;
        while (position_ < text_.size() && !is_blank(text_[position_]) &&
               (c == '\\' || continues_identifier(text_[position_])))
          ++position_;
        continue;
      }

      if (starts_identifier(c)) {
        word.begin = position_;
        while (position_ < text_.size() && continues_identifier(text_[position_])) ++position_;
        word.end = position_;
        word.text = text_.substr(word.begin, word.end - word.begin);
        return true;
      }

      // Skip a number so that 1e3 gives no word e3
      if (std::isdigit(static_cast<unsigned char>(c))) {
        while (position_ < text_.size() && (continues_identifier(text_[position_]) || text_[position_] == '.'))
          ++position_;
        continue;
      }
      ++position_;
    }
    return false;
  }

 private:
  const std::string& text_;
  std::size_t position_ = 0;
};

int line_at(const std::string& text, std::size_t position) {
  int line = 1;
  for (std::size_t k = 0; k < position && k < text.size(); ++k)
    if (text[k] == '\n') ++line;
  return line;
}

}  // namespace

std::string module_text(const std::string& preprocessed, const std::string& module, const std::string& source_name) {
  WordScanner scanner(preprocessed);
  Word word;
  bool after_module_keyword = false;
  bool inside = false;
  std::size_t begin = 0, module_keyword = 0;
  std::string found;
  int found_line = 0;
  while (scanner.next(word)) {
    // Take the name after each `module` keyword
    if (after_module_keyword) {
      after_module_keyword = false;
      if (word.text != module) continue;
      if (!found.empty()) {
        throw PlaybackError(source_name + ":" + std::to_string(line_at(preprocessed, module_keyword)) + ": module " +
                            module + " is defined twice; first at line " + std::to_string(found_line));
      }
      inside = true;
      begin = module_keyword;
      continue;
    }
    if (word.text == "module" || word.text == "macromodule") {
      if (inside) {
        throw PlaybackError(source_name + ":" + std::to_string(line_at(preprocessed, word.begin)) + ": module " +
                            module + " has no endmodule before the next module");
      }
      after_module_keyword = true;
      module_keyword = word.begin;
      continue;
    }

    // End the module at its endmodule
    if (inside && word.text == "endmodule") {
      found = preprocessed.substr(begin, word.end - begin);
      found_line = line_at(preprocessed, begin);
      inside = false;
    }
  }
  if (inside) throw PlaybackError(source_name + ": module " + module + " has no endmodule");
  if (found.empty()) throw PlaybackError(source_name + ": no module " + module);
  return found;
}

void cut_module(const std::string& kit_file, const std::string& module, const std::string& cut_path) {
  verilog::ReadOptions options = verilog::kit_read_options();

  // Take the module's timescale from the project's own reading of the kit
  verilog::Design design = verilog::read_files({kit_file}, options);
  const verilog::Module* parsed = design.module(module);
  if (!parsed) {
    std::string reason = design.errors.empty() ? "" : ": " + std::string(design.errors.front().what());
    throw PlaybackError("the kit Verilog " + kit_file + " gives no module " + module + reason);
  }
  if (parsed->timescale.empty()) throw PlaybackError("module " + module + " of " + kit_file + " has no `timescale");

  // Cut the text of the module by tokens
  verilog::SourceText source = verilog::preprocess_file(kit_file, options);
  std::string text = module_text(source.text, module, kit_file);

  // Write the timescale line, then the module
  std::string cut = "// " + module + " cut from the kit's sky130_fd_io.v with USE_POWER_PINS\n`timescale " +
                    parsed->timescale + "\n" + text + "\n";
  files::write_whole_file(cut_path, cut);
}

}  // namespace vetrace::playback
