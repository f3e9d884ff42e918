#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

#include "calibration.h"
#include "cell.h"
#include "fit.h"
#include "parked.h"
#include "grid.h"
#include "records.h"
#include "stages.h"

namespace ixsat {

// One timing group's fit, its calibration and its errors on the hold-out grid.
struct ArcFit {
  std::string cell, related, output;
  FitResult fit;
  Calibration calibration;
  std::vector<EdgeError> core, calibrated, plain;
  std::vector<Target> fitTargets, holdoutTargets;
  std::pair<int, int> coreWithin{0, 0};
  bool modelled = false;     // an arc the core can describe
  bool pass = false;         // use case 1: every calibrated figure at the fitted supplies
  bool droop = false;        // the same between them
  std::vector<EdgeError> supplyCore, supplyCalibrated, supplyPlain;   // crowbar and cycle energy
  // use case 2 per supply figure: every calibrated error at the fitted supplies, and between them
  std::map<std::string, bool> supply, supplyDroop;
  double seconds = 0;        // processor time of the fit
  // The joint fit of the networks on timing and crowbar: whether it was kept, and otherwise why the
  // timing-only networks stayed; the core's counts of the timing-only fit beside the kept one's.
  bool joint = false;
  std::string jointReason;
  std::pair<int, int> coreWithinTiming{0, 0};
  std::vector<EdgeError> supplyCoreTiming;
  TimingGroup group;
  int stages = 0;            // from the extracted netlist; 0 where it is not known
  ArcShape shape;            // the stages of each edge, and whether the other network opposes
  std::string name() const { return group.name(cell); }
};

// What one cell brings to the fit: its records, its extracted netlist's stages and its hold-out
// points.
struct CellFitInput {
  CellSpec cell;
  std::string recordsPath;      // for messages
  std::vector<Record> records;
  StageGraph graph;
  std::vector<HoldoutPoint> holdout;
};

// Every timing group of the cells, fitted side by side, one thread each. Every fit starts from the
// same fixed point, so the result does not depend on the order. A group whose stages the core does
// not describe, or whose stages disagree with the function, is carried unfitted with its reason;
// a fit grid with a point missing throws before any fit, naming the records and the arc.
std::vector<ArcFit> fitArcs(const KitHeader &header, const std::vector<CellFitInput> &cells,
                            const FitSettings &settings);

std::string fitSummary(const std::vector<ArcFit> &fits);   // a line each

// The calibrated worst error of the timing figures (delay and transition of both edges), of the
// crowbar energy (both edges) and of the cycle energy, each at each supply, by "KIND at VDD V". The
// crowbar peak is what the joint fit is for, so it is not held.
std::map<std::string, double> heldWorsts(const ArcFit &fit);

// The first of them that the joint fit raises above the timing-only fit's, as text; empty where none
// rises, and a worst that only one of the two has counts as raised.
std::string raisedWorst(const ArcFit &timing, const ArcFit &joint);

// The parked states of a cell from its records at the fitted supplies. Throws RecordError for a
// state that lacks a sweep at a fitted supply or holds one twice, and for a sweep with a gap.
std::vector<ParkedState> parkedStates(const std::vector<Record> &records, const CellSpec &cell);

// Worst error of the parked answers per supply on a cell's hold-out records: at 0.95 of nominal at
// levels 0.4, 0.5 and 0.6 of the supply and at each sweep's peak, and at the fitted supplies at the
// half-step levels around each sweep's peak. Each state is judged on its own sweep.
struct ParkedError {
  double vdd = 0;
  double ratio = 0;                // over the bound; infinite where no answer is given
  double percent = 0;
  double model = 0, simulated = 0;
  std::string where;               // pin, state and level
  int within = 0, count = 0;
};
std::vector<ParkedError> parkedErrors(const std::vector<ParkedState> &states, const std::vector<Record> &records);
bool parkedPasses(const std::vector<ParkedError> &errors);   // false without a figure

// A cell's parked-input current: its states from the sweeps at the fitted supplies, judged on its
// hold-out sweeps.
struct CellParked {
  std::string cell;
  std::vector<ParkedState> states;
  std::vector<ParkedError> errors;
  bool pass = false;
};
std::vector<CellParked> parkedCells(const std::vector<CellFitInput> &cells);
std::string supplyReport(const std::vector<ArcFit> &fits, const std::vector<CellParked> &parked,
                         const std::string &command, double nominal);
std::string holdoutReport(const std::vector<ArcFit> &fits, const std::string &command, double nominal);

// params.json: every arc that passes use case 1, with its checksum, and the parked states of
// every cell whose parked current passes, each with its checksum.
nlohmann::json parameterFile(const std::vector<ArcFit> &fits, const std::vector<CellParked> &parked,
                             const KitHeader &header, const std::string &command, const std::string &recordsCommit);

// Every hold-out point's errors of the core and the calibrated answer, for the histograms.
std::string errorTable(const std::vector<ArcFit> &fits, const KitHeader &header);

}  // namespace ixsat
