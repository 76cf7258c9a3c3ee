// Direct and check-disable commands
#pragma once

#include "characterise/options.h"

namespace vetrace::check {

// Re-simulate one table of the written Liberty at one point
int command_direct(const characterise::Options& options);

// Every disable table on a grid point, between two points and in the last interval, and the hand RC
int command_check_disable(const characterise::Options& options);

// Turn-off delay at every share of the PAD swing, with and without the kit's extra PAD capacitance
int command_disable_study(const characterise::Options& options);

}  // namespace vetrace::check
