// Distributed delays along a path
#include "findings/route.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "findings/compare.h"

namespace vetrace::findings {

namespace {

// Slots 0 to 5 as verilog::transition_names, and either edge
constexpr int either = 6;

int turned(int slot) { return slot == 0 ? 1 : slot == 1 ? 0 : either; }

bool one_of(const std::string& name, std::initializer_list<const char*> names) {
  for (const char* listed : names)
    if (name == listed) return true;
  return false;
}

// Slot at a driver's input for a slot at its output
int upstream_slot(const verilog::Driver& driver, int terminal, int slot) {
  if (slot != 0 && slot != 1) return either;
  if (driver.kind == verilog::Driver::Kind::Assign) return driver.plain ? slot : either;
  const std::string& gate = driver.primitive;
  if (one_of(gate, {"buf", "and", "or"})) return slot;
  if (one_of(gate, {"not", "nand", "nor"})) return turned(slot);
  if (one_of(gate, {"bufif0", "bufif1"})) return terminal == 1 ? slot : either;
  if (one_of(gate, {"notif0", "notif1"})) return terminal == 1 ? turned(slot) : either;
  return either;
}

// Typical delay of a constant gate, assignment or net delay in one slot
double slot_value(const verilog::DistributedDelay& delay, int slot) {
  verilog::SixDelays six = gate_six(delay.values, delay.location);
  if (slot == either) return std::max(six[0].typical, six[1].typical);
  return six[slot].typical;
}

void add_unique(std::vector<const verilog::DistributedDelay*>& list, const verilog::DistributedDelay* delay) {
  if (std::find(list.begin(), list.end(), delay) == list.end()) list.push_back(delay);
}

class RouteSearch {
 public:
  RouteSearch(const verilog::Module& module, const std::string& source) : module_(module), source_(net_of(source)) {
    for (const verilog::Driver& driver : module.drivers)
      for (const std::string& output : driver.outputs) drivers_[output].push_back(&driver);
    for (const verilog::DistributedDelay& delay : module.distributed_delays)
      if (delay.kind == verilog::DistributedDelay::Kind::Net)
        for (const std::string& output : delay.outputs) net_delays_[output].push_back(&delay);
  }

  // Largest route into a net for a slot there; a loop is cut where it closes
  Route best(const std::string& net, int slot) {
    if (net == source_) {
      Route start;
      start.reached = true;
      return start;
    }
    if (on_route_.count(net)) return Route{};
    auto known = known_.find({net, slot});
    if (known != known_.end()) return known->second;
    if (++steps_ > maximum_route_steps)
      throw std::runtime_error("following the gates of module " + module_.name + " from " + source_ +
                               " takes more than " + std::to_string(maximum_route_steps) + " steps");

    // Take the largest chain through each driver and input
    on_route_.insert(net);
    Route result;
    auto drivers = drivers_.find(net);
    if (drivers != drivers_.end()) {
      for (const verilog::Driver* driver : drivers->second) {
        for (const auto& [input, terminal] : driver->inputs) {
          Route upstream = best(input, upstream_slot(*driver, terminal, slot));
          if (!upstream.reached) continue;
          if (driver->delay >= 0) add_delay(upstream, module_.distributed_delays[driver->delay], slot);
          for (const verilog::DistributedDelay* delay : result.variable) add_unique(upstream.variable, delay);
          if (!result.reached || upstream.value > result.value) {
            result = upstream;
          } else {
            for (const verilog::DistributedDelay* delay : upstream.variable) add_unique(result.variable, delay);
          }
        }
      }
    }
    on_route_.erase(net);

    // Add the net's own delay
    auto own = net_delays_.find(net);
    if (result.reached && own != net_delays_.end())
      for (const verilog::DistributedDelay* delay : own->second) add_delay(result, *delay, slot);
    known_[{net, slot}] = result;
    return result;
  }

 private:
  static void add_delay(Route& route, const verilog::DistributedDelay& delay, int slot) {
    if (!delay.constant) {
      add_unique(route.variable, &delay);
      return;
    }
    route.value += slot_value(delay, slot);
    route.delays.push_back(&delay);
  }

  const verilog::Module& module_;
  std::string source_;
  std::map<std::string, std::vector<const verilog::Driver*>> drivers_;
  std::map<std::string, std::vector<const verilog::DistributedDelay*>> net_delays_;
  std::set<std::string> on_route_;
  std::map<std::pair<std::string, int>, Route> known_;
  std::size_t steps_ = 0;
};

}  // namespace

std::string net_of(const std::string& bit) { return bit.substr(0, bit.find('[')); }

Route route_of(const verilog::Module& module, const std::string& source, const std::string& destination, int slot) {
  if (slot < 0 || slot >= either) throw std::logic_error("route slot " + std::to_string(slot) + " is not a transition");
  RouteSearch search(module, source);
  return search.best(net_of(destination), slot);
}

std::vector<const verilog::DistributedDelay*> delays_between(const verilog::Module& module, const std::string& source,
                                                             const std::string& destination) {
  // Grow the nets the source reaches and the nets that reach the destination
  std::set<std::string> forward{net_of(source)};
  std::set<std::string> backward{net_of(destination)};
  for (bool grown = true; grown;) {
    grown = false;
    for (const verilog::Driver& driver : module.drivers) {
      bool fed = std::any_of(driver.inputs.begin(), driver.inputs.end(),
                             [&](const auto& input) { return forward.count(input.first) > 0; });
      bool feeding = std::any_of(driver.outputs.begin(), driver.outputs.end(),
                                 [&](const std::string& output) { return backward.count(output) > 0; });
      for (const std::string& output : driver.outputs)
        if (fed && forward.insert(output).second) grown = true;
      for (const auto& input : driver.inputs)
        if (feeding && backward.insert(input.first).second) grown = true;
    }
  }

  // Keep the delays of drivers and nets between the two
  std::vector<const verilog::DistributedDelay*> found;
  auto between = [&](const std::string& net) { return forward.count(net) && backward.count(net); };
  for (const verilog::Driver& driver : module.drivers) {
    if (driver.delay < 0) continue;
    bool fed = std::any_of(driver.inputs.begin(), driver.inputs.end(),
                           [&](const auto& input) { return forward.count(input.first) > 0; });
    bool on = std::any_of(driver.outputs.begin(), driver.outputs.end(), between);
    if (fed && on) add_unique(found, &module.distributed_delays[driver.delay]);
  }
  for (const verilog::DistributedDelay& delay : module.distributed_delays)
    if (delay.kind == verilog::DistributedDelay::Kind::Net && std::any_of(delay.outputs.begin(), delay.outputs.end(), between))
      add_unique(found, &delay);
  std::sort(found.begin(), found.end());
  return found;
}

}  // namespace vetrace::findings
