#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <string_view>
#include <vector>

#include "calibration.h"
#include "cell.h"
#include "kit.h"
#include "model.h"
#include "parked.h"

namespace ixsat {

// A JSON text or file; a parse error or a key that stands twice in one object is refused with
// KitError naming the source.
nlohmann::json parseJson(std::string_view text, const std::string &source);
nlohmann::json readJsonFile(const std::string &path);

// One edge of an arc as params.json holds it; a two-stage arc adds its internal stage, and a
// three-stage arc both internal stages.
EdgeModel edgeFromJson(const nlohmann::json &json, int stages);
nlohmann::json edgeToJson(const EdgeModel &edge, int stages);

// What params.json stores under "sha256" in each arc: the SHA-256 of the arc's entry without that
// key, so that an edited number in the entry is refused on loading.
std::string arcChecksum(const nlohmann::json &entry);

// One arc of params.json: its core, and the calibration that was made with that core.
// The sense that params.json writes for a three-state enable, as Liberty's timing_type names it.
constexpr const char *enableSense = "three_state_enable";

struct LoadedArc {
  std::string arc;                      // the timing group's name, cell/S-Y or cell/S-Y/positive
  std::string cell, related, output;
  std::string sense;                    // positive_unate, negative_unate or three_state_enable
  bool enable() const { return sense == enableSense; }
  std::vector<size_t> states;           // the group's side states
  std::vector<size_t> holdoutStates;    // the states a hold-out-only session simulates
  ArcModel model;
  Calibration calibration;
  bool droop = false;   // passed its hold-out points between the fitted supplies
  // each supply figure (crowbar_energy, crowbar_peak, cycle_energy) that passed its hold-out points
  // at the fitted supplies, and between them
  std::map<std::string, bool> supply, supplyDroop;
  nlohmann::json entry;                 // as read, for the checksum
  std::string name() const { return arc; }
};

// One arc's entry; throws KitError naming the file for a missing or implausible value.
LoadedArc readArcEntry(nlohmann::json entry, const std::string &source);

// Reads every arc of params.json and refuses a file that holds one arc twice, naming it, or a
// core digest that is not one. Neither the checksums nor the core are checked yet.
std::vector<LoadedArc> readParameters(nlohmann::json params, const std::string &source);

// The key of params.json that holds the digest of the core that wrote it (core_digest.h).
constexpr const char *coreDigestKey = "core_digest";

// Refuses an arc whose entry no longer matches its checksum, or whose core no longer gives the
// core values stored beside its residuals at the fit points that check names, because a residual
// is valid only with the core that made it. Throws KitError naming the arc and the file. text,
// where given, is the entry as it stands in the file.
void checkArc(const LoadedArc &arc, const KitHeader &header, const std::string &source, std::string_view text = {},
              CoreCheck check = CoreCheck::EveryPoint);

// Refuses an arc whose side states or hold-out states are not sensitising states of that arc of
// the cell, or whose hold-out states are not among its own, naming the state.
void checkArcStates(const LoadedArc &arc, const CellSpec &cell, const std::string &source);

// readParameters, then checkArc on every arc at every fit point, whatever the file's digest says.
std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source);

// A parked state of params.json; its checksum is checked against text where given (the entry as
// it stands in the file), else against the entry printed again. Throws KitError naming the file.
ParkedState readParkedEntry(const nlohmann::json &entry, const std::string &source, std::string_view text = {});

// Every parked state of params.json, each checked; a state held twice refuses the file.
std::vector<ParkedState> loadParked(const nlohmann::json &params, const std::string &source);

// Where each entry of params.json stands in its text, found by matching brackets alone, because a
// full parse of params.json costs more than a whole question: an arc named by its "arc", or a parked
// state named cell/pin. coreDigest, where given, receives the file's core digest, or "" where it has
// none.
struct EntryPlace {
  std::string name;
  size_t offset = 0, size = 0;
  bool parked = false;
};
std::vector<EntryPlace> entryPlaces(std::string_view text, const std::string &source,
                                    std::string *coreDigest = nullptr);

// The same entries with a copy of their text.
struct StoredArc {
  std::string name;
  std::string text;
  bool parked = false;
};
std::vector<StoredArc> storedArcs(const std::string &text, const std::string &source,
                                  std::string *coreDigest = nullptr);

}  // namespace ixsat
