// Liberty lookup tables
#include "liberty/table.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace vetrace::liberty {

namespace {

struct Position {
  size_t low = 0, high = 0;
  double weight = 0;
};

// Place x inside the index; the weight is 0 on index[low] and 1 on index[high]
Position locate(const std::vector<double>& index, double x, const char* name) {
  if (!(x >= index.front() && x <= index.back())) {
    std::ostringstream message;
    message << "table lookup: " << name << " " << x << " is outside [" << index.front() << ", "
            << index.back() << "]";
    throw std::out_of_range(message.str());
  }
  Position position;
  if (index.size() == 1) return position;

  auto above = std::upper_bound(index.begin(), index.end(), x);
  position.low = std::min<size_t>(above - index.begin() - 1, index.size() - 2);
  position.high = position.low + 1;
  position.weight = (x - index[position.low]) / (index[position.high] - index[position.low]);
  return position;
}

// Weighted as (1-w)*a + w*b so that w of exactly 0 or 1 returns a grid value untouched
double blend(double a, double b, double weight) { return (1 - weight) * a + weight * b; }

const Group* find_template(const Group& library, const std::string& name) {
  for (const auto& child : library.children) {
    bool is_template = child.type.size() >= 8 && child.type.compare(child.type.size() - 8, 8, "template") == 0;
    if (is_template && !child.args.empty() && child.args.front() == name) return &child;
  }
  return nullptr;
}

// Numbers of every argument of a complex attribute, in order
std::vector<double> numbers_of(const std::vector<std::string>& args, const std::string& what) {
  std::vector<double> numbers;
  for (const auto& arg : args) {
    std::vector<double> part = parse_number_list(arg, what);
    numbers.insert(numbers.end(), part.begin(), part.end());
  }
  return numbers;
}

void check_increasing(const std::vector<double>& index, const Group& group, const char* name) {
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw ParseError(group.where() + group.type + " " + name + " is not strictly increasing");
}

}  // namespace

double Table::lookup(double x1, double x2) const {
  if (values.empty() || values.front().empty()) throw std::logic_error("table lookup: table has no values");

  // Return a scalar table as is
  if (is_scalar()) return values[0][0];

  Position row = locate(index_1, x1, "index_1");
  if (is_one_dimensional()) return blend(values[row.low][0], values[row.high][0], row.weight);

  Position column = locate(index_2, x2, "index_2");
  double low = blend(values[row.low][column.low], values[row.low][column.high], column.weight);
  double high = blend(values[row.high][column.low], values[row.high][column.high], column.weight);
  return blend(low, high, row.weight);
}

std::vector<double> parse_number_list(const std::string& text, const std::string& what) {
  std::vector<double> numbers;
  std::string item;
  std::istringstream stream(text);
  while (std::getline(stream, item, ',')) numbers.push_back(parse_number(item, what));
  if (numbers.empty()) throw ParseError(what + " is empty");
  if (!text.empty() && text.back() == ',') throw ParseError(what + " ends with a comma");
  return numbers;
}

Table table_from_group(const Group& table_group, const Group& library) {
  const std::string where = table_group.where() + table_group.type;
  Table table;

  // Find the template, if the table names one
  const Group* layout = nullptr;
  std::string template_name = table_group.args.empty() ? "scalar" : table_group.args.front();
  if (template_name != "scalar") {
    layout = find_template(library, template_name);
    if (!layout) throw ParseError(where + ": template '" + template_name + "' is not in the library");
    if (layout->find_simple("variable_3") || layout->find_complex("index_3"))
      throw ParseError(where + ": three-variable template '" + template_name + "' is not supported");
    if (const std::string* variable = layout->find_simple("variable_1")) table.variable_1 = *variable;
    if (const std::string* variable = layout->find_simple("variable_2")) table.variable_2 = *variable;
  }
  if (table_group.find_complex("index_3")) throw ParseError(where + ": index_3 is not supported");

  // Take each index from the group, else from the template
  auto index = [&](const char* name) -> std::vector<double> {
    const std::vector<std::string>* args = table_group.find_complex(name);
    if (!args && layout) args = layout->find_complex(name);
    if (!args) return {};
    try {
      return numbers_of(*args, name);
    } catch (const ParseError& error) {
      throw ParseError(where + ": " + error.what());
    }
  };
  table.index_1 = index("index_1");
  table.index_2 = index("index_2");

  // Check the indexes against the template's variables
  if (!table.variable_1.empty() && table.index_1.empty())
    throw ParseError(where + ": template '" + template_name + "' has variable_1 but no index_1");
  if (!table.variable_2.empty() && table.index_2.empty())
    throw ParseError(where + ": template '" + template_name + "' has variable_2 but no index_2");
  if (table.index_1.empty() && !table.index_2.empty()) throw ParseError(where + ": index_2 without index_1");
  check_increasing(table.index_1, table_group, "index_1");
  check_increasing(table.index_2, table_group, "index_2");

  // Read the values rows
  const std::vector<std::string>* rows = table_group.find_complex("values");
  if (!rows || rows->empty()) throw ParseError(where + ": no values");
  try {
    if (table.index_1.empty()) {
      std::vector<double> numbers = numbers_of(*rows, "values");
      if (numbers.size() != 1)
        throw ParseError("scalar table has " + std::to_string(numbers.size()) + " values, expected 1");
      table.values = {numbers};
    } else if (table.index_2.empty()) {
      std::vector<double> numbers = numbers_of(*rows, "values");
      if (numbers.size() != table.index_1.size())
        throw ParseError("values has " + std::to_string(numbers.size()) + " entries, index_1 has " +
                         std::to_string(table.index_1.size()));
      for (double number : numbers) table.values.push_back({number});
    } else {
      if (rows->size() != table.index_1.size())
        throw ParseError("values has " + std::to_string(rows->size()) + " rows, index_1 has " +
                         std::to_string(table.index_1.size()));
      for (size_t i = 0; i < rows->size(); ++i) {
        std::vector<double> row = parse_number_list((*rows)[i], "values");
        if (row.size() != table.index_2.size())
          throw ParseError("values row " + std::to_string(i + 1) + " has " + std::to_string(row.size()) +
                           " entries, index_2 has " + std::to_string(table.index_2.size()));
        table.values.push_back(std::move(row));
      }
    }
  } catch (const ParseError& error) {
    throw ParseError(where + ": " + error.what());
  }
  return table;
}

}  // namespace vetrace::liberty
