// Rules that need a measurement or a Liberty
#include "findings/rules.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "findings/route.h"
#include "verilog/expression.h"
#include "verilog/per_state.h"

namespace fs = std::filesystem;

namespace vetrace::findings {

const char* const rise_fall_swapped = "rise_fall_swapped";
const char* const turn_off_missing = "turn_off_missing";
const char* const turn_off_slot = "turn_off_slot";
const char* const setup_hold_order = "setup_hold_order";
const char* const mixed_delays = "mixed_delays";

std::string verdict_name(Verdict verdict) {
  return verdict == Verdict::fires ? "fires" : verdict == Verdict::silent ? "silent" : "not judged";
}

double scaled_misfit(const std::vector<double>& model, const std::vector<double>& measured) {
  if (model.size() != measured.size() || model.empty())
    throw std::runtime_error("a scale fit needs pairs of equal count, not " + std::to_string(model.size()) +
                             " against " + std::to_string(measured.size()));
  std::vector<double> logs;
  for (std::size_t k = 0; k < model.size(); ++k) {
    if (!(model[k] > 0) || !(measured[k] > 0) || !std::isfinite(model[k]) || !std::isfinite(measured[k]))
      throw std::runtime_error("a scale fit needs positive finite delays");
    logs.push_back(std::log(model[k] / measured[k]));
  }

  // Fit the common scale as the mean log ratio
  double mean = 0;
  for (double value : logs) mean += value / logs.size();
  double sum = 0;
  for (double value : logs) sum += (value - mean) * (value - mean);
  return std::sqrt(sum / logs.size());
}

namespace {

std::string ns_text(double value) {
  std::ostringstream text;
  text << std::setprecision(4) << value << " ns";
  return text.str();
}

std::string pct_text(double misfit) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(1) << (std::exp(misfit) - 1) * 100 << " percent";
  return text.str();
}

std::string base_of(const std::string& pin) { return pin.substr(0, pin.find('[')); }

bool same_pin(const std::string& one, const std::string& other) {
  if (one == other) return true;
  bool one_whole = one.find('[') == std::string::npos;
  bool other_whole = other.find('[') == std::string::npos;
  return base_of(one) == base_of(other) && (one_whole || other_whole);
}

verilog::Location at_line(const verilog::Module& module, int line) {
  verilog::Location location = module.location;
  location.line = line;
  location.column = 1;
  return location;
}

// Measured arcs of one source, destination and when, by slot
using ArcKey = std::tuple<std::string, std::string, std::string>;
std::map<ArcKey, std::map<int, const MeasuredArc*>> group_arcs(const std::vector<MeasuredArc>& measured,
                                                                 bool three_state) {
  std::map<ArcKey, std::map<int, const MeasuredArc*>> groups;
  for (const MeasuredArc& arc : measured) {
    if ((arc.timing_type != "combinational") != three_state) continue;
    auto& slots = groups[{arc.source, arc.destination, arc.when}];
    if (slots.count(arc.slot))
      throw std::runtime_error(arc.file + ":" + std::to_string(arc.line) + ": a second " +
                               verilog::transition_names[arc.slot] + " delay of " + arc.source + " to " +
                               arc.destination + (arc.when.empty() ? "" : " when " + arc.when));
    slots[arc.slot] = &arc;
  }
  return groups;
}

std::string state_of(const VerilogDelay& delay, const MeasuredArc& arc) {
  return delay.state.empty() ? arc.when : delay.state;
}

}  // namespace

std::vector<Judgement> judge_rise_fall(const ModuleView& view, const std::vector<MeasuredArc>& measured) {
  std::vector<Judgement> judgements;
  for (const auto& [key, slots] : group_arcs(measured, false)) {
    if (!slots.count(0) || !slots.count(1)) continue;
    const MeasuredArc& rise = *slots.at(0);
    const MeasuredArc& fall = *slots.at(1);
    VerilogDelay model_rise = verilog_delay(view, rise);
    VerilogDelay model_fall = verilog_delay(view, fall);

    Judgement judgement;
    judgement.rule = rise_fall_swapped;
    judgement.location = at_line(*view.module, model_rise.line ? model_rise.line : model_fall.line);
    judgement.state = state_of(model_rise, rise);
    std::string pair = rise.source + " to " + rise.destination + " gives rise " + ns_text(model_rise.value_ns) +
                       " and fall " + ns_text(model_fall.value_ns) + " against the measured " +
                       ns_text(rise.value_ns) + " and " + ns_text(fall.value_ns);

    // Refuse a pair no scale can fit
    if (!model_rise.has_value() || !model_fall.has_value()) {
      judgement.verdict = Verdict::not_judged;
      judgement.message = "the Verilog gives no delay from " + rise.source + " to " + rise.destination + ": " +
                          (model_rise.has_value() ? model_fall.notes : model_rise.notes).front();
      judgements.push_back(judgement);
      continue;
    }
    if (!(model_rise.value_ns > 0) || !(model_fall.value_ns > 0)) {
      judgement.verdict = Verdict::not_judged;
      judgement.message = pair + "; a zero delay fits no scale";
      judgements.push_back(judgement);
      continue;
    }

    // Fit both assignments
    double straight = scaled_misfit({model_rise.value_ns, model_fall.value_ns}, {rise.value_ns, fall.value_ns});
    double exchanged = scaled_misfit({model_rise.value_ns, model_fall.value_ns}, {fall.value_ns, rise.value_ns});
    bool swapped = straight - exchanged > std::log(clear_ratio);
    judgement.verdict = swapped ? Verdict::fires : Verdict::silent;
    judgement.message = pair + "; with one scale the straight pair is off by " + pct_text(straight) +
                        " and the exchanged pair by " + pct_text(exchanged) +
                        (swapped ? ", so rise and fall are swapped" : "");
    judgements.push_back(judgement);
  }
  return judgements;
}

std::vector<ThreeState> three_state_functions(const liberty::Group& library, const std::string& cell_name) {
  std::vector<ThreeState> functions;
  for (const liberty::Group* pin : cell_pins(library, cell_name)) {
    const std::string* function = pin->find_simple("three_state");
    if (!function) continue;
    if (pin->args.empty()) throw std::runtime_error(pin->where() + "pin without a name");
    liberty::function_names(*function, pin->where());
    functions.push_back({pin->args.front(), *function, pin->source, pin->line});
  }
  return functions;
}

namespace {

// First state the path's condition allows in which the three_state turns with the path's source, blank if none
std::string turning_state(const verilog::Module& module, const verilog::Path& path, const verilog::Arc& arc,
                          const ThreeState& three_state) {
  std::string where = three_state.file + ":" + std::to_string(three_state.line) + ": ";
  std::vector<std::string> names = liberty::function_names(three_state.function, where);
  bool named = std::find(names.begin(), names.end(), arc.source) != names.end();
  if (!named) return "";

  // Gather the inputs of the condition and of the function, the source left out
  verilog::RangeLookup ranges = [&module](const std::string& name) { return module.range(name); };
  std::vector<std::string> inputs;
  if (path.kind == verilog::PathKind::Conditional && path.condition)
    inputs = verilog::input_bits(*path.condition, ranges);
  for (const std::string& name : names)
    if (std::find(inputs.begin(), inputs.end(), name) == inputs.end()) inputs.push_back(name);
  inputs.erase(std::remove(inputs.begin(), inputs.end(), arc.source), inputs.end());
  if (inputs.size() > static_cast<std::size_t>(verilog::maximum_condition_inputs))
    throw verilog::ParseError(path.location, "the condition and the three_state \"" + three_state.function + "\" read " +
                                                 std::to_string(inputs.size()) + " bits, more than the " +
                                                 std::to_string(verilog::maximum_condition_inputs) + " a table takes");

  // Walk every state of them
  std::map<std::string, int> bits;
  for (std::uint64_t state = 0; state < (std::uint64_t{1} << inputs.size()); ++state) {
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) bits[inputs[bit]] = (state >> bit) & 1;
    bits[arc.source] = 0;
    if (path.kind == verilog::PathKind::Conditional && path.condition &&
        !verilog::evaluate_condition(*path.condition, bits, ranges))
      continue;
    bool low = liberty::evaluate_function(three_state.function, bits, where);
    bits[arc.source] = 1;
    if (low == liberty::evaluate_function(three_state.function, bits, where)) continue;
    std::string text;
    for (const std::string& input : inputs) text += (text.empty() ? "" : " ") + input + "=" + std::to_string(bits[input]);
    return text.empty() ? "every state" : text;
  }
  return "";
}

}  // namespace

std::vector<Judgement> judge_turn_off(const ModuleView& view, const std::vector<MeasuredArc>& measured,
                                      const std::vector<ThreeState>& three_state) {
  const verilog::Module& module = *view.module;
  std::vector<Judgement> judgements;

  // Note the paths whose condition holds where a three-state arc was measured
  std::map<std::size_t, std::string> measured_z;
  for (const MeasuredArc& arc : measured) {
    if (arc.timing_type == "combinational") continue;
    const verilog::StateTable* table = table_of(view, arc.source, arc.destination);
    const verilog::StateRow* row = table ? row_of(*table, arc.state) : nullptr;
    if (!row) continue;
    for (std::size_t index : row->true_arcs)
      measured_z.emplace(view.model.arcs[index].path_index,
                         arc.timing_type + " measured " + (arc.when.empty() ? "in every state" : "when " + arc.when));
  }

  // Judge each path on its count of values
  for (std::size_t index = 0; index < module.paths.size(); ++index) {
    const verilog::Path& path = module.paths[index];
    std::string reason;
    if (measured_z.count(index)) reason = measured_z[index];
    for (const verilog::Arc& arc : view.model.arcs) {
      if (arc.path_index != index) continue;
      for (const ThreeState& function : three_state) {
        if (!reason.empty() || function.pin != arc.destination) continue;
        std::string state = turning_state(module, path, arc, function);
        if (!state.empty())
          reason = "the three_state \"" + function.function + "\" of " + arc.destination + " at " +
                   fs::path(function.file).filename().string() + ":" + std::to_string(function.line) +
                   " turns with " + arc.source + " in " + state;
      }
    }
    std::string names;
    for (const verilog::PathTerm& term : path.sources) names += (names.empty() ? "" : ", ") + term.text();
    names += " to ";
    for (const verilog::PathTerm& term : path.destinations) names += term.text() + " ";
    names.pop_back();

    Judgement judgement;
    judgement.rule = turn_off_missing;
    judgement.location = path.location;
    std::string count = std::to_string(path.values.size()) + (path.values.size() == 1 ? " value" : " values");
    if (reason.empty()) {
      judgement.message = names + " gives " + count + "; no measured three-state arc and no three_state turns with its "
                          "source where its condition holds, so the path cannot reach Z and two values suffice";
    } else if (path.values.size() <= 2) {
      judgement.verdict = Verdict::fires;
      judgement.message = names + " gives " + count + ", so 0Z and 1Z take the delays of driven edges, yet the "
                          "path can reach Z (" + reason + ")";
    } else {
      judgement.message = names + " gives " + count + ", which carry a turn-off (" + reason + ")";
    }
    judgements.push_back(judgement);
  }

  // Judge the tri-state slots of each measured state
  for (const auto& [key, slots] : group_arcs(measured, true)) {
    if (slots.size() < 2) continue;
    Judgement judgement;
    judgement.rule = turn_off_slot;
    std::vector<int> order;
    std::vector<double> model, simulated;
    std::string values, missing, zero;
    for (const auto& [slot, arc] : slots) {
      VerilogDelay delay = verilog_delay(view, *arc);
      if (!judgement.location.line && delay.line) judgement.location = at_line(module, delay.line);
      if (judgement.state.empty()) judgement.state = state_of(delay, *arc);
      if (!delay.has_value()) missing = delay.notes.front();
      if (delay.has_value() && delay.value_count <= 2)
        missing = "line " + std::to_string(delay.line) + " gives " + std::to_string(delay.value_count) +
                  (delay.value_count == 1 ? " value" : " values") + ", no turn-off of its own, which " +
                  turn_off_missing + " judges";
      if (delay.has_value() && !(delay.value_ns > 0)) zero = verilog::transition_names[slot];
      order.push_back(slot);
      model.push_back(delay.value_ns);
      simulated.push_back(arc->value_ns);
      values += (values.empty() ? "" : ", ") + std::string(verilog::transition_names[slot]) + " " +
                ns_text(delay.value_ns) + " against " + ns_text(arc->value_ns);
    }
    if (!judgement.location.line) judgement.location = module.location;
    std::string pins = std::get<0>(key) + " to " + std::get<1>(key) + " gives ";
    if (!missing.empty() || !zero.empty()) {
      judgement.verdict = Verdict::not_judged;
      judgement.message = missing.empty() ? pins + values + "; a zero delay fits no scale"
                                          : pins + values + "; not judged, since " + missing;
      judgements.push_back(judgement);
      continue;
    }

    // Exchange each pair of slots and keep the best fit
    double straight = scaled_misfit(model, simulated);
    double best = straight;
    std::pair<int, int> best_pair{-1, -1};
    for (std::size_t one = 0; one < order.size(); ++one) {
      for (std::size_t other = one + 1; other < order.size(); ++other) {
        std::vector<double> exchanged = simulated;
        std::swap(exchanged[one], exchanged[other]);
        double misfit = scaled_misfit(model, exchanged);
        if (misfit < best) {
          best = misfit;
          best_pair = {order[one], order[other]};
        }
      }
    }
    bool wrong = straight - best > std::log(clear_ratio);
    judgement.verdict = wrong ? Verdict::fires : Verdict::silent;
    judgement.message = pins + values + "; with one scale the slots as written are off by " + pct_text(straight);
    if (best_pair.first >= 0)
      judgement.message += " and with " + std::string(verilog::transition_names[best_pair.first]) + " and " +
                           verilog::transition_names[best_pair.second] + " exchanged by " + pct_text(best);
    if (wrong) judgement.message += ", so those two values are in each other's slot";
    judgements.push_back(judgement);
  }
  return judgements;
}

std::vector<ConstraintArc> constraint_arcs(const liberty::Group& library, const std::string& cell_name) {
  std::vector<ConstraintArc> arcs;
  for (const liberty::Group* pin : cell_pins(library, cell_name, true)) {
    if (pin->args.empty()) throw std::runtime_error(pin->where() + pin->type + " without a name");
    for (const liberty::Group* timing : pin->children_of("timing")) {
      const std::string* type = timing->find_simple("timing_type");
      if (!type) continue;
      bool constraint = false;
      for (const char* prefix : {"setup_", "hold_", "non_seq_setup_", "non_seq_hold_"})
        constraint = constraint || type->rfind(prefix, 0) == 0;
      if (!constraint) continue;
      const std::string* related = timing->find_simple("related_pin");
      if (!related) throw std::runtime_error(timing->where() + *type + " arc without a related_pin");
      std::istringstream names(*related);
      int count = 0;
      for (std::string name; names >> name; ++count)
        arcs.push_back({pin->args.front(), name, *type, timing->source, timing->line});
      if (!count) throw std::runtime_error(timing->where() + *type + " arc with an empty related_pin");
    }
  }
  return arcs;
}

namespace {

// Whether a Liberty constraint arc is of the check's own kind; $setuphold owns both
bool own_kind(const std::string& check_kind, const std::string& timing_type) {
  bool setup = timing_type.find("setup_") != std::string::npos;
  if (check_kind == "$setup") return setup;
  if (check_kind == "$hold") return !setup;
  return true;
}

// First arc of the check's own kind that meets `wanted`, else the first of any kind
template <typename Wanted>
std::vector<ConstraintArc>::const_iterator find_constraint(const std::vector<ConstraintArc>& arcs,
                                                          const std::string& check_kind, Wanted wanted) {
  auto own = std::find_if(arcs.begin(), arcs.end(), [&](const ConstraintArc& arc) {
    return own_kind(check_kind, arc.timing_type) && wanted(arc);
  });
  return own != arcs.end() ? own : std::find_if(arcs.begin(), arcs.end(), wanted);
}

}  // namespace

std::vector<Judgement> judge_setup_hold(const verilog::Module& module, const std::vector<ConstraintArc>& arcs) {
  auto judged = [](const verilog::TimingCheck& check) {
    return check.kind == "$setup" || check.kind == "$hold" || check.kind == "$setuphold";
  };
  std::string kind;
  auto place = [&kind](const ConstraintArc& arc) {
    std::string text =
        arc.timing_type + " arc at " + fs::path(arc.file).filename().string() + ":" + std::to_string(arc.line);
    return own_kind(kind, arc.timing_type) ? text : text + " (no arc of the check's own kind relates the two pins)";
  };

  std::vector<Judgement> judgements;
  for (const verilog::TimingCheck& check : module.checks) {
    if (!judged(check)) continue;
    kind = check.kind;
    std::string reference = check.reference().terminal.text();
    std::string data = check.data().terminal.text();
    Judgement judgement;
    judgement.rule = setup_hold_order;
    judgement.location = check.location;
    std::string named = check.kind + " names reference " + reference + " and data " + data;

    // Look for the same order, the module's own reverse, then the Liberty's reverse
    auto same = find_constraint(arcs, check.kind, [&](const ConstraintArc& arc) {
      return same_pin(arc.constrained, data) && same_pin(arc.related, reference);
    });
    auto stated_back = std::find_if(module.checks.begin(), module.checks.end(), [&](const verilog::TimingCheck& other) {
      return other.kind == check.kind && same_pin(other.reference().terminal.text(), data) &&
             same_pin(other.data().terminal.text(), reference);
    });
    auto reverse = find_constraint(arcs, check.kind, [&](const ConstraintArc& arc) {
      return same_pin(arc.constrained, reference) && same_pin(arc.related, data);
    });
    if (same != arcs.end()) {
      judgement.message = named + ", as the Liberty's " + place(*same) + " constrains " + same->constrained +
                          " against " + same->related;
    } else if (stated_back != module.checks.end()) {
      judgement.message = named + ", and line " + std::to_string(stated_back->location.line) +
                          " states it with the pins exchanged, a check in both directions";
    } else if (reverse != arcs.end()) {
      judgement.verdict = Verdict::fires;
      judgement.message = named + ", the wrong order: the Liberty's " + place(*reverse) + " constrains " +
                          reverse->constrained + " against related pin " + reverse->related;
    } else {
      judgement.verdict = Verdict::not_judged;
      judgement.message = named + ", and no constraint arc of the Liberty relates " + reference + " and " + data;
    }
    judgements.push_back(judgement);
  }
  return judgements;
}

std::vector<Judgement> judge_mixed_delays(const ModuleView& view) {
  const verilog::Module& module = *view.module;

  // Lines of the specify paths to each destination, and of each source and destination pair
  std::map<std::string, std::vector<int>> path_lines;
  std::map<std::pair<std::string, std::string>, std::vector<int>> pair_lines;
  for (const verilog::Arc& arc : view.model.arcs) {
    for (std::vector<int>* lines : {&path_lines[base_of(arc.destination)],
                                    &pair_lines[{base_of(arc.source), base_of(arc.destination)}]})
      if (std::find(lines->begin(), lines->end(), arc.location.line) == lines->end())
        lines->push_back(arc.location.line);
  }
  auto paths_text = [](std::vector<int> lines) {
    std::sort(lines.begin(), lines.end());
    return lines.size() == 1 ? "the specify path at line " + std::to_string(lines.front())
                             : "the " + std::to_string(lines.size()) + " specify paths at lines " +
                                   std::to_string(lines.front()) + " to " + std::to_string(lines.back());
  };
  auto applied = [](const verilog::DistributedDelay& delay, const std::string& net) {
    return delay.constant ? std::string(", and the per-state comparison takes the larger")
                          : ", and this one is not constant but set at run time, so the delay applied to " + net +
                                " cannot be read from the source";
  };

  // Find each delay on a destination, then each one along the gates between a source and a destination
  std::vector<Judgement> judgements;
  std::set<const verilog::DistributedDelay*> judged;
  for (const verilog::DistributedDelay& delay : module.distributed_delays) {
    for (const std::string& output : delay.outputs) {
      auto lines = path_lines.find(base_of(output));
      if (lines == path_lines.end()) continue;
      Judgement judgement;
      judgement.rule = mixed_delays;
      judgement.verdict = Verdict::fires;
      judgement.location = delay.location;
      judgement.message = distributed_name(delay) + " drives " + output + " beside " + paths_text(lines->second) +
                          "; a simulator applies the larger of the two delays, not their sum" +
                          applied(delay, output);
      judgements.push_back(judgement);
      judged.insert(&delay);
    }
  }
  for (const auto& [pair, lines] : pair_lines) {
    for (const verilog::DistributedDelay* delay : delays_between(module, pair.first, pair.second)) {
      if (!judged.insert(delay).second) continue;
      Judgement judgement;
      judgement.rule = mixed_delays;
      judgement.verdict = Verdict::fires;
      judgement.location = delay->location;
      judgement.message = distributed_name(*delay) + " lies on the gates from " + pair.first + " to " + pair.second +
                          " of " + paths_text(lines) +
                          "; a simulator applies the larger of the path delay and the delays along it, not their "
                          "sum" + applied(*delay, pair.second);
      judgements.push_back(judgement);
    }
  }
  if (judgements.empty()) {
    Judgement judgement;
    judgement.rule = mixed_delays;
    judgement.location = module.location;
    judgement.message = "no gate, assignment or net delay drives the destination of a specify path";
    judgements.push_back(judgement);
  }
  return judgements;
}

}  // namespace vetrace::findings
