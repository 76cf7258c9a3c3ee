// Functional Verilog of a characterised mode
#pragma once

#include <string>
#include <vector>

#include "liberty/writer.h"

namespace vetrace::characterise {

// PAD follows OUT while OE_N is low and floats otherwise, as the written Liberty's function says
std::string functional_model(const std::string& cell, const std::vector<liberty::PinDescription>& pins,
                             const std::vector<std::string>& supplies);

}  // namespace vetrace::characterise
