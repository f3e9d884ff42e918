#pragma once

#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "options.h"
#include "records.h"

namespace ixsat::commands {

// VERBS
// Each takes its options and the whole command line, which generated files quote.

using Run = int (*)(const Options &options, const std::string &command);

struct Verb {
  const char *name;
  Run run;
  OptionSpec options;
  const char *synopsis;   // the verb's own options, after its name
};

const std::vector<Verb> &verbs();   // in the order of the usage
const Verb *findVerb(const std::string &name);

// The first line names every verb; then each verb's synopsis and the ranges of its numbers, of one
// verb or of all.
std::string usage(const Verb *only = nullptr);

// characterise
int netlistCommand(const Options &options, const std::string &command);
int simulateCommand(const Options &options, const std::string &command);
int refineCommand(const Options &options, const std::string &command);
int holdoutCommand(const Options &options, const std::string &command);
int enableCheckCommand(const Options &options, const std::string &command);

// library
int libertyCommand(const Options &options, const std::string &command);
int assembleCommand(const Options &options, const std::string &command);
int crosscheckCommand(const Options &options, const std::string &command);
int dcalcCheckCommand(const Options &options, const std::string &command);
int pathcheckCommand(const Options &options, const std::string &command);
int techmapCommand(const Options &options, const std::string &command);

// model
int fitCommand(const Options &options, const std::string &command);
int holdoutCheckCommand(const Options &options, const std::string &command);
int playbackCommand(const Options &options, const std::string &command);

// calculator
int predictCommand(const Options &options, const std::string &command);
int questionsCommand(const Options &options, const std::string &command);

// pending
int pendingCommand(const Options &options, const std::string &command);

// SHARED BY THE VERBS

// One root feeds the Liberty header, the LEF and the device models, so they come from one kit.
std::string pdkRoot(const Options &options);
Kit kitFrom(const Options &options);
std::string modelLibrary(const Options &options);
double nominalSupply(const Kit &kit);

std::vector<Record> withRole(const std::vector<Record> &records, unsigned role);   // leakage kept too
Grid frozenGrid(const Options &options, const std::string &cell);
std::vector<HoldoutPoint> holdoutFor(const Options &options, const std::string &cell);
std::vector<std::string> portsToCheck(const Kit &kit, const CellSpec &cell);   // the kit's pins and the supplies
DeckSettings deckSettings(const Kit &kit, const CellSpec &cell, const Options &options);

}  // namespace ixsat::commands
