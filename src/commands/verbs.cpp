#include "commands/commands.h"

namespace ixsat::commands {

namespace {

OptionSpec withKit(OptionSpec spec) {
  spec.insert_or_assign("pdk-root", Arity::One);
  spec.insert_or_assign("kit", Arity::One);
  spec.insert_or_assign("cells-dir", Arity::One);
  return spec;
}

std::string verbUsage(const Verb &entry) {
  std::string text = std::string("  ") + entry.name + " " + entry.synopsis + "\n";
  std::string ranges;
  for (const auto &[name, rule] : entry.options)
    if (rule.ranged) ranges += (ranges.empty() ? "" : ", ") + std::string("--") + name + " " + rangeText(rule);
  if (!ranges.empty()) text += "    ranges: " + ranges + "\n";
  return text;
}

}  // namespace

const std::vector<Verb> &verbs() {
  static const std::vector<Verb> table = {
      {"netlist", netlistCommand,
       withKit({{"cell", Arity::One}, {"in", Arity::One}, {"out", Arity::One}}), "--cell C --in RAW --out CLEAN"},
      {"simulate", simulateCommand,
       withKit({{"cell", Arity::One}, {"netlist", Arity::One}, {"models", Arity::One}, {"run", Arity::One},
                {"records", Arity::One}, {"cache", Arity::One}, {"decks", Arity::One},
                {"step-divisor", {Arity::One, 10, 200}}, {"slews", {Arity::Many, 1e-12, 1e-8, "s"}},
                {"loads", {Arity::Many, 1e-17, 1e-10, "F"}}, {"vdd", {Arity::One, 0.5, 5, "V"}},
                {"grids", Arity::One}, {"holdout", Arity::One},
                {"holdout-only", Arity::Flag}, {"params", Arity::One}, {"liberty-only", Arity::Flag}}),
       "--cell C --netlist N --run DIR --records CSV [--cache DIR] [--step-divisor K]\n"
       "    [--slews S... --loads C... [--vdd V] | --holdout-only --params JSON | --liberty-only]\n"
       "    [--models LIB] [--decks DIR] [--grids DIR] [--holdout CSV]"},
      {"refine", refineCommand,
       withKit({{"cell", Arity::One}, {"records", Arity::One}, {"write", Arity::One}, {"check", Arity::One},
                {"netlist", Arity::One}, {"models", Arity::One}, {"run", Arity::One}, {"cache", Arity::One},
                {"decks", Arity::One}}),
       "--cell C (--records CSV --check GRID | --netlist N --run DIR --write GRID [--cache DIR])"},
      {"liberty", libertyCommand,
       withKit({{"cells", Arity::Many}, {"records-dir", Arity::One}, {"grids", Arity::One}, {"name", Arity::One},
                {"out", Arity::One}, {"records-commit", Arity::One}, {"states", Arity::One}}),
       "--cells C... --records-dir DIR --out LIB [--grids DIR] [--name NAME] [--states CSV]"},
      {"assemble", assembleCommand,
       withKit({{"cells", Arity::Many}, {"fresh", Arity::Many}, {"records-dir", Arity::One},
                {"committed", Arity::One}, {"grids", Arity::One}, {"name", Arity::One}, {"out", Arity::One}}),
       "--cells C... --fresh C... --records-dir DIR --committed LIB --out LIB [--grids DIR] [--name NAME]"},
      {"crosscheck", crosscheckCommand,
       withKit({{"cell", Arity::One}, {"netlist", Arity::One}, {"models", Arity::One}, {"records", Arity::One},
                {"grids", Arity::One}, {"cache", Arity::One}, {"run", Arity::One}, {"decks", Arity::One},
                {"liberty", Arity::One}, {"report", Arity::One},
                {"pending", Arity::One}, {"params", Arity::One}}),
       "--cell C --netlist N --records CSV --liberty LIB --params JSON --run DIR --report MD"},
      {"dcalc-check", dcalcCheckCommand,
       withKit({{"cell", Arity::One}, {"pin", Arity::One}, {"records", Arity::One}, {"report", Arity::One}}),
       "--cell C --pin P --records CSV --report TXT"},
      {"pathcheck", pathcheckCommand,
       withKit({{"stages", Arity::One}, {"liberty", Arity::One}, {"states", Arity::One}, {"params", Arity::One},
                {"extract-dir", Arity::One}, {"models", Arity::One}, {"decks", Arity::One},
                {"slews", {Arity::Many, 1e-12, 1e-8, "s"}}, {"out", Arity::One}, {"report", Arity::One}}),
       "--stages CSV --liberty LIB --states CSV --slews S... --out DIR --report MD [--params JSON]\n"
       "    [--extract-dir DIR] [--models LIB] [--decks DIR]"},
      {"enable-check", enableCheckCommand,
       withKit({{"cell", Arity::One}, {"netlist", Arity::One}, {"models", Arity::One}, {"run", Arity::One},
                {"cache", Arity::One}, {"decks", Arity::One}, {"grids", Arity::One}, {"hand", Arity::One},
                {"slew", {Arity::One, 1e-12, 1e-8, "s"}}, {"deck-loads", {Arity::Many, 1e-17, 1e-10, "F"}},
                {"reference-delay", {Arity::One, 1e-12, 1e-8, "s"}},
                {"reference-transition", {Arity::One, 1e-12, 1e-8, "s"}}, {"report", Arity::One}}),
       "--cell C --netlist N --run DIR --hand DECK --slew S --deck-loads C C --reference-delay S\n"
       "    --reference-transition S --report MD [--cache DIR]"},
      {"techmap", techmapCommand, {{"liberty", Arity::One}, {"out", Arity::One}, {"gates", Arity::Many}},
       "--liberty LIB --out MAP.v [--gates NAND NOR ...]"},
      {"pending", pendingCommand, {{"file", Arity::One}, {"sample", Arity::One}},
       "[--file signoff/pending] [--sample ci/sample]"},
      {"holdout", holdoutCommand,
       withKit({{"cells", Arity::Many}, {"write", Arity::One}, {"check", Arity::One}, {"grids", Arity::One}}),
       "--cells C... (--write CSV | --check CSV)"},
      {"fit", fitCommand,
       withKit({{"cells", Arity::Many}, {"records-dir", Arity::One}, {"out", Arity::One}, {"report", Arity::One},
                {"errors", Arity::One}, {"max-evaluations", {Arity::One, 100, 100000}}, {"holdout", Arity::One},
                {"records-commit", Arity::One}, {"extract-dir", Arity::One}, {"supply-report", Arity::One},
                {"crowbar-share", {Arity::One, 0, 10}}}),
       "--cells C... --records-dir DIR --out JSON [--report MD] [--supply-report MD] [--errors CSV]\n"
       "    [--max-evaluations N] [--crowbar-share S] [--extract-dir DIR] [--records-commit ID] [--holdout CSV]"},
      {"holdout-check", holdoutCheckCommand,
       withKit({{"cells", Arity::Many}, {"params", Arity::One}, {"records-dir", Arity::One},
                {"pending", Arity::One}, {"holdout", Arity::One}, {"holdout-dir", Arity::One},
                {"fresh", Arity::One}, {"sample", Arity::Many}}),
       "--cells C... --params JSON --records-dir DIR [--pending FILE] [--holdout-dir DIR --fresh JSON --sample C...]"},
      {"playback", playbackCommand,
       withKit({{"cells", Arity::Many}, {"cell", Arity::One}, {"params", Arity::One}, {"records-dir", Arity::One},
                {"holdout-dir", Arity::One}, {"holdout", Arity::One}, {"pending", Arity::One}, {"run", Arity::One},
                {"report", Arity::One}, {"decks", Arity::One}, {"write", Arity::One}, {"commit", Arity::One},
                {"records-run", Arity::One}}),
       "--cells C... --records-dir DIR --run DIR --report MD [--holdout-dir DIR] [--params JSON] [--commit ID]\n"
       "    [--records-run TEXT]\n"
       "    | --cell C --write FILE.sp [--params JSON]; model/params.json unless given"},
      {"predict", predictCommand,
       withKit({{"params", Arity::One}, {"cell", Arity::One}, {"pin", Arity::One}, {"edge", Arity::One},
                {"sense", Arity::One}, {"slew", {Arity::One, 1e-12, 1e-8, "s"}}, {"load", {Arity::One, 1e-17, 1e-10, "F"}},
                {"vdd", {Arity::One, 0.5, 5, "V"}}, {"level", {Arity::One, 0, 1}}, {"questions", Arity::One},
                {"out", Arity::One}, {"figures", Arity::Many}, {"output", Arity::One}}),
       "--cell C --pin P --edge rise|fall --slew S --load F --vdd V [--sense positive_unate|negative_unate]\n"
       "    [--output O], needed where the pin reaches several outputs\n"
       "    | --cell C --pin P --level FRACTION --vdd V | --questions CSV [--out CSV];\n"
       "    [--figures delay transition crowbar_energy crowbar_peak cycle_energy], every one unless given;\n"
       "    [--params JSON], model/params.json unless given"},
      {"questions", questionsCommand,
       {{"params", Arity::One}, {"count", {Arity::One, 1, 1e6}}, {"seed", {Arity::One, 0, 1e9}}, {"out", Arity::One}},
       "--out CSV [--count N] [--seed S] [--params JSON], 1000 questions, seed 1 and model/params.json unless given"},
  };
  return table;
}

const Verb *findVerb(const std::string &name) {
  for (const auto &entry : verbs())
    if (name == entry.name) return &entry;
  return nullptr;
}

std::string usage(const Verb *only) {
  std::string names;
  for (const auto &entry : verbs()) names += (names.empty() ? "" : "|") + std::string(entry.name);
  std::string text = "usage: ixsat " + names + " [--option value ...] [--help]\n";
  for (const auto &entry : verbs())
    if (!only || only == &entry) text += verbUsage(entry);
  text += "options of every verb but pending, techmap and questions: --pdk-root DIR --kit NAME --cells-dir DIR;"
          " numbers in SI units\n";
  return text;
}

}  // namespace ixsat::commands
