// Disable study tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "characterise/deck.h"
#include "files/files.h"
#include "check/disable_study.h"
#include "liberty/reader.h"
#include "liberty/table.h"

using vetrace::check::AddedRun;
using vetrace::check::DisableStudy;
using vetrace::check::KitFlatness;
using vetrace::check::KitShare;
using vetrace::check::ShareDelay;
using vetrace::check::ShareStatus;
using vetrace::check::StudyError;
using vetrace::check::add_pad_capacitors;
using vetrace::check::format_study;
using vetrace::check::kit_disable_arc;
using vetrace::check::kit_flatness;
using vetrace::check::measured_curve;
using vetrace::check::pull_share_time_ns;
using vetrace::check::share_at_delay;
using vetrace::check::study_shares;

namespace {

// Mode terms as the study passes them, more literals than any kit when
const std::string mode_when = "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & !INP_DIS";

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

void report(const std::string& message) { std::cout << "[disable_study] " << message << std::endl; }

std::vector<std::string> case_deck(const std::string& name) {
  return vetrace::characterise::split_lines(vetrace::files::read_text(case_path(name)));
}

vetrace::liberty::Group case_kit() { return vetrace::liberty::parse_file(case_path("disable_study_kit.lib")); }

vetrace::liberty::Table arc_table(const vetrace::liberty::Group& library, const std::string& cell,
                                  const std::string& name) {
  const vetrace::liberty::Group& arc = kit_disable_arc(library, cell, mode_when);
  return vetrace::liberty::table_from_group(*arc.children_of(name).front(), library);
}

// Synthetic curve: 1.0 ns at 1 %, 1.5 ns at 10 %, 2.0 ns at 20 %
const std::vector<double> shares = {1, 10, 20};
const std::vector<double> delays = {1.0, 1.5, 2.0};

}  // namespace

TEST(DisableStudy, InterpolatesShareBetweenPoints) {
  report("kit delay 1.8 ns between 1.5 ns at 10 % and 2.0 ns at 20 %");

  // hand value: 10 + (1.8 - 1.5) / (2.0 - 1.5) * 10 = 16 %
  KitShare share = share_at_delay(shares, delays, 1.8);
  EXPECT_EQ(share.status, ShareStatus::found);
  EXPECT_NEAR(share.moved_pct, 16.0, 1e-12);

  // hand value in the first interval: 1 + (1.25 - 1.0) / 0.5 * 9 = 5.5 %
  share = share_at_delay(shares, delays, 1.25);
  EXPECT_EQ(share.status, ShareStatus::found);
  EXPECT_NEAR(share.moved_pct, 5.5, 1e-12);
}

TEST(DisableStudy, KitDelayPastLastPointIsNotReached) {
  report("kit delay 2.3 ns past the last point, 2.0 ns at 20 %");
  KitShare share = share_at_delay(shares, delays, 2.3);
  EXPECT_EQ(share.status, ShareStatus::past_last);

  report("kit delay 0.9 ns before the first point, 1.0 ns at 1 %");
  share = share_at_delay(shares, delays, 0.9);
  EXPECT_EQ(share.status, ShareStatus::before_first);
}

TEST(DisableStudy, KitDelayOnAPointGivesItsShare) {
  report("kit delays exactly on the first, middle and last points");
  for (size_t k = 0; k < shares.size(); k++) {
    KitShare share = share_at_delay(shares, delays, delays[k]);
    EXPECT_EQ(share.status, ShareStatus::found);
    EXPECT_EQ(share.moved_pct, shares[k]);
  }
}

TEST(DisableStudy, RefusesGarbledCurves) {
  report("empty, unequal, flat, falling and not-a-number curves must throw");
  const double not_a_number = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(share_at_delay({}, {}, 1.0), StudyError);
  EXPECT_THROW(share_at_delay({1, 10}, {1.0}, 1.0), StudyError);
  EXPECT_THROW(share_at_delay({1, 10, 20}, {1.0, 1.5, 1.5}, 1.2), StudyError);
  EXPECT_THROW(share_at_delay({1, 10, 20}, {1.0, 1.6, 1.5}, 1.2), StudyError);
  EXPECT_THROW(share_at_delay({1, 20, 10}, {1.0, 1.5, 2.0}, 1.2), StudyError);
  EXPECT_THROW(share_at_delay({1, 10}, {1.0, not_a_number}, 1.2), StudyError);
  EXPECT_THROW(share_at_delay(shares, delays, not_a_number), StudyError);
}

TEST(DisableStudy, FailedShareEndsTheMeasuredCurve) {
  report("a failed share ends the curve, and no failed share is read as a number");
  std::vector<ShareDelay> curve = {{1, true, 1.0, ""}, {10, true, 1.5, ""}, {20, false, 0, "no crossing"},
                                   {30, true, 2.5, ""}};
  std::vector<double> measured_shares, measured_delays;
  measured_curve(curve, measured_shares, measured_delays);
  EXPECT_EQ(measured_shares, (std::vector<double>{1, 10}));
  EXPECT_EQ(measured_delays, (std::vector<double>{1.0, 1.5}));

  // a curve failed from its first share leaves nothing to place a kit delay on
  curve.front().ok = false;
  measured_curve(curve, measured_shares, measured_delays);
  EXPECT_TRUE(measured_shares.empty());
  EXPECT_THROW(share_at_delay(measured_shares, measured_delays, 1.2), StudyError);
}

TEST(DisableStudy, HandPullTimeMatchesHandCalculation) {
  report("1 kohm into 551.117 pF, 1 % of the swing");

  // hand: 1000 * 551.117e-12 * ln(1 / 0.99) = 551.117 ns * 0.01005034 = 5.538911 ns
  EXPECT_NEAR(pull_share_time_ns(1000, 551.117, 1), 5.538911, 1e-6);

  // hand: 1 kohm into 1 pF to 50 % is ln 2 ns
  EXPECT_NEAR(pull_share_time_ns(1000, 1, 50), 0.693147, 1e-6);
  EXPECT_THROW(pull_share_time_ns(0, 1, 1), StudyError);
  EXPECT_THROW(pull_share_time_ns(1000, 1, 100), StudyError);
}

TEST(DisableStudy, PicksTheKitArcWithMostLiteralsInEitherOrder) {
  auto library = case_kit();
  for (const std::string cell : {"study_pad_forward", "study_pad_reverse"}) {
    report("kit arc of " + cell);
    const auto& arc = kit_disable_arc(library, cell, mode_when);
    EXPECT_EQ(*arc.find_simple("when"), "( DM[2] & DM[1] & !DM[0] & !SLOW )");
  }

  report("two arcs that match equally must throw");
  EXPECT_THROW(kit_disable_arc(library, "study_pad_tied", mode_when), StudyError);
  EXPECT_THROW(kit_disable_arc(library, "no_such_cell", mode_when), StudyError);
}

TEST(DisableStudy, KitFlatnessKeepsTheLargestChangeEitherWay) {
  auto library = case_kit();

  // cell_rise 2.0, 2.01, 1.98, 2.2: +0.5 % then -1 % before the heaviest point, +10 % at it
  report("cell_rise rising then falling across index_2");
  KitFlatness rise = kit_flatness(arc_table(library, "study_pad_forward", "cell_rise"), "cell_rise", 0.01);
  EXPECT_EQ(rise.index_2, (std::vector<double>{1, 2, 10, 100}));
  EXPECT_DOUBLE_EQ(rise.lightest_ns, 2.0);
  EXPECT_NEAR(rise.largest_below_heaviest_pct, -1.0, 1e-9);
  EXPECT_NEAR(rise.at_heaviest_pct, 10.0, 1e-9);

  // cell_fall 4.0, 3.98, 4.06, 3.6: -0.5 % then +1.5 % before the heaviest point, -10 % at it
  report("cell_fall falling then rising across index_2");
  KitFlatness fall = kit_flatness(arc_table(library, "study_pad_reverse", "cell_fall"), "cell_fall", 0.01);
  EXPECT_DOUBLE_EQ(fall.lightest_ns, 4.0);
  EXPECT_NEAR(fall.largest_below_heaviest_pct, 1.5, 1e-9);
  EXPECT_NEAR(fall.at_heaviest_pct, -10.0, 1e-9);

  report("a transition off the index_1 grid must throw");
  EXPECT_THROW(kit_flatness(arc_table(library, "study_pad_forward", "cell_rise"), "cell_rise", 0.02), StudyError);
}

TEST(DisableStudy, AddsCapacitorsBeforeEnd) {
  report("0.482 pF on pad_high and pad_low before .end");
  std::vector<std::string> deck = case_deck("disable_study_deck.sp");
  std::vector<std::string> added = add_pad_capacitors(deck, 0.482);
  ASSERT_EQ(added.size(), deck.size() + 3);

  // the .end line and the comment after it keep their places at the end
  size_t end = added.size() - 2;
  EXPECT_EQ(added[end], "  .END  ");
  EXPECT_EQ(added[end - 2], "cadded_high pad_high 0 0.482p");
  EXPECT_EQ(added[end - 1], "cadded_low pad_low 0 0.482p");
  EXPECT_EQ(added.back(), deck.back());

  // the subcircuit's .ends is not taken for the end
  for (size_t k = 0; k + 3 < end; k++) EXPECT_EQ(added[k], deck[k]);

  report("zero leaves the deck as it is");
  EXPECT_EQ(add_pad_capacitors(deck, 0), deck);

  report("a deck without .end and a negative capacitance must throw");
  EXPECT_THROW(add_pad_capacitors(case_deck("disable_study_no_end.sp"), 0.482), StudyError);
  EXPECT_THROW(add_pad_capacitors(case_deck("disable_study_no_end.sp"), 0), StudyError);
  EXPECT_THROW(add_pad_capacitors(deck, -0.1), StudyError);
}

TEST(DisableStudy, TableNamesFailuresInPlaceOfNumbers) {
  report("a failed share and a failed run print as failures, never as numbers");
  auto library = case_kit();
  DisableStudy study;
  study.cell = "study_pad_forward";
  study.transition_ns = 0.01;
  study.kit_rise = kit_flatness(arc_table(library, study.cell, "cell_rise"), "cell_rise", 0.01);
  study.kit_fall = kit_flatness(arc_table(library, study.cell, "cell_fall"), "cell_fall", 0.01);

  // a run whose 0 to Z edge reaches 1.9 ns at 90 % and whose 1 to Z edge stops short of 90 %
  AddedRun run;
  run.ok = true;
  for (double share : study_shares()) {
    run.rise.push_back({share, true, 1.0 + share / 100, ""});
    run.fall.push_back({share, share < 90, 3.0 + share / 100, share < 90 ? "" : "no falling crossing"});
  }
  AddedRun failed;
  failed.added_pf = 0.482;
  failed.message = "ngspice refused the deck";
  study.runs = {run, failed};

  std::string text = format_study(study);
  std::cout << text;
  // notes are numbered in reading order, so the failed run's comes first
  EXPECT_NE(text.find("failed [1]"), std::string::npos);
  EXPECT_NE(text.find("failed [2]"), std::string::npos);
  EXPECT_NE(text.find("[1] run: ngspice refused the deck"), std::string::npos);
  EXPECT_NE(text.find("[2] no falling crossing"), std::string::npos);
  EXPECT_NE(text.find("run failed"), std::string::npos);

  // kit 2.0 ns on 0 to Z lies past 1.9 ns at 90 %, kit 4.0 ns on 1 to Z past 3.8 ns at 80 %
  EXPECT_NE(text.find("not reached in the window (past 90 %)"), std::string::npos);
  EXPECT_NE(text.find("not reached in the window (past 80 %)"), std::string::npos);
}
