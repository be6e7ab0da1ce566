// SPDX-License-Identifier: Apache-2.0
#pragma once

// Structural sanity of a Liberty model: every value and index finite, axes
// strictly increasing, table shapes matching their axes, and the sign each
// entry type must have. Yaps runs it on what it is about to write and on
// every cell before `yaps verify` simulates, because verify judges only
// sampled entries and a forged or broken value can sit outside the sample.

#include "liberty/LibertyModel.hh"

#include <cstddef>
#include <string>
#include <vector>

namespace yaps::liberty {

// The check an entry failed; the numbers are the LIB message ids it prints
// with, so a user can search for them.
enum class LibertyCheckId : int {
  NonFiniteValue = 140,       // a value or attribute that is NaN or infinite
  NonFiniteIndex = 141,       // an index_1/index_2 value that is NaN or infinite
  IndexNotIncreasing = 142,   // an index not strictly increasing
  SlewIndexNotPositive = 143, // a transition axis at or below zero
  LoadIndexNegative = 144,    // a capacitance axis below zero
  ShapeIndex1 = 145,          // values do not match index_1 (or a scalar is not one value)
  ShapeIndex2 = 146,          // values do not match index_2 (or a 1-D table has more rows)
  TransitionNotPositive = 147,
  CapacitanceNotPositive = 148, // capacitance, rise_capacitance, fall_capacitance
  MaxCapacitanceNotPositive = 149,
  MaxTransitionNotPositive = 150,
  LeakageNegative = 151,      // a leakage_power group's value
  CellLeakageNegative = 152,  // cell_leakage_power
  DelayBeforeInput = 153,     // cell_rise/cell_fall earlier than the input ramp allows
  PulseWidthNotPositive = 154,
  HeaderThresholds = 155,     // thresholds or derate that give no ramp bound
  DelayFallsWithLoad = 156,   // a delay smaller at a larger load
  TimingJumpWithLoad = 157,   // a delay or transition out of proportion with its neighbour
};

// Every id above, for the test that holds them unique and in LIB 140-169.
std::vector<LibertyCheckId> allLibertyCheckIds();

// One entry that fails a check, named as a user finds it in the file.
struct LibertyProblem {
  LibertyCheckId id = LibertyCheckId::NonFiniteValue;
  std::string cell;
  // The rest of the path below the cell: "pin X timing related_pin A
  // cell_rise [2,3]", "pin A capacitance", "leakage_power when \"A\" value".
  std::string entry;
  double value = 0;     // the value found (for a shape: the count found)
  std::string expected; // "> 0", ">= -0.0075 (the input ...)"

  // "cell C pin X timing related_pin A rise_transition [2,3]"; header
  // problems read "library slew_derate_from_library".
  std::string where() const;
  // "LIB-0147 cell C pin X ... rise_transition [2,3] = -1e-06: expected > 0".
  std::string text() const;
};

// The library-level values the cell checks rely on: thresholds in 0..100,
// slew_lower below slew_upper, a positive slew derate.
std::vector<LibertyProblem> checkHeader(const LibraryHeader &header);

// Every entry of every table and every scalar of one cell. Delays may be
// negative (the kit's own tables hold such entries at slow input slews), but
// not below -(slew x derate x input_threshold / (slew_upper - slew_lower))
// with the thresholds of the input's edge: the start of the linear,
// full-swing input ramp, before which the output cannot move. (The kit's
// ss_n40C_1v28 ebufn_8 crosses at -0.507 x slew, before the input reaches
// its lower slew threshold, so that threshold is no bound.)
//
// Along the load axis a delay does not fall, and a delay or transition does
// not jump: v[k+1] <= 100 x v[k] x load[k+1]/load[k] (where v[k] >= 5 ps),
// and a transition does not drop below a tenth of its neighbour. Measured on
// the kit's 18 sky130_fd_sc_hd corner files: no delay falls with load; the
// largest ratio is 13.6 for delays and 1.06 for transitions; transitions fall
// to 0.49 of their neighbour at worst (ff_n40C_1v56); Yaps's own samples
// stay below 1.0 and never fall. A value 10^6 too large or small anywhere
// in a table breaks one of these, sampled by verify or not.
std::vector<LibertyProblem> checkCell(const LibraryHeader &header, const Cell &cell);

// checkHeader and checkCell on every cell.
std::vector<LibertyProblem> checkLibrary(const LibraryHeader &header,
                                         const std::vector<Cell> &cells);

// One problem a line ("- LIB-0147 ..."), the first `limit` of them and
// "… and N more" after; no newline after the last line, so that the list
// ends a message.
std::string formatProblems(const std::vector<LibertyProblem> &problems, size_t limit = 20);

} // namespace yaps::liberty
