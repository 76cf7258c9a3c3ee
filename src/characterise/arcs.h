// Arcs and pins of the written Liberty
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/writer.h"

namespace vetrace::characterise {

// Arc of the written Liberty for one arc kind of a mode
liberty::TimingTables arc_header(const Mode& mode, ArcKind arc);
std::string arc_title(const std::string& cell, const Mode& mode, ArcKind arc);

// Pins of the pad in the netlist's order with their supplies, and the supplies at the corner, from its description
std::vector<liberty::PinDescription> pad_pins(const Pad& pad);
std::vector<std::pair<std::string, double>> pad_supplies(const Pad& pad, const Corner& corner);

}  // namespace vetrace::characterise
