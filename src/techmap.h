#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell.h"
#include "liberty_reader.h"

namespace ixsat {

// YOSYS GATES
// The internal gate cells that Yosys's abc -g leaves, by the name that abc -g takes (NAND) and with
// the ports of the cell type ($_NAND_). abc adds NOT to every gate set.

struct YosysGate {
  std::string name;                    // NAND
  std::vector<std::string> inputs;     // A B, as the ports of $_NAND_
  Expression function;                 // of Y
  std::string type() const;            // $_NAND_
};

const std::vector<YosysGate> &yosysGates();
const YosysGate &yosysGate(const std::string &name);   // throws KitError for a name abc -g does not take

// The gates that the generated map covers unless told otherwise, NOT aside.
std::vector<std::string> defaultTechmapGates();

// LIBRARY CELLS
// A cell of the library with one output, a function and no three_state; the others are left out.

struct LibraryCell {
  std::string name;                    // sky130_fd_sc_hd__nand3_2
  std::vector<std::string> inputs;     // in the Liberty's order
  std::string output;
  Expression function;
};

// A garbled function, or one of a pin that is not an input of its cell, throws KitError naming the
// cell and the pin.
std::vector<LibraryCell> libraryCells(const LibertyGroup &library);

// MAPPINGS

// What drives a pin of the cell: a gate input by name, "0" or "1".
struct Tie {
  std::string pin;
  std::string source;
};

struct CellUse {
  std::string cell;
  std::vector<Tie> ties;               // every input of the cell, in its order
};

struct GateMapping {
  std::string gate;                    // NAND
  CellUse use;
  std::optional<CellUse> inverter;     // on the output, its input tied to source "A"
};

const LibraryCell &findCell(const std::vector<LibraryCell> &cells, const std::string &name);

// The value of a cell use for the levels of its sources.
bool useValue(const CellUse &use, const std::vector<LibraryCell> &cells, const std::map<std::string, bool> &levels);
bool mappedValue(const GateMapping &mapping, const std::vector<LibraryCell> &cells,
                 const std::map<std::string, bool> &levels);

// True when the mapping equals the gate on every combination of the gate's inputs.
bool realises(const GateMapping &mapping, const YosysGate &gate, const std::vector<LibraryCell> &cells);

// NOT, then each of gates. Each gate takes the cell whose function, with its inputs tied to the
// gate's inputs and the constants, equals the gate's truth table; with no such cell it takes one
// followed by the NOT cell. Among the matches it prefers the fewest pins driven by the gate, then
// the fewest inputs, then the cell that comes first in the library. A gate that no cell realises
// throws KitError naming it.
std::vector<GateMapping> mapGates(const std::vector<LibraryCell> &cells, const std::vector<std::string> &gates);

std::string mappingText(const GateMapping &mapping);   // $_NOR_: sky130_fd_sc_hd__a21oi_1 A1=A A2=1 B1=B

// The Yosys techmap file, one module per gate type; command goes on its first line.
std::string writeTechmap(const std::vector<GateMapping> &mappings, const std::vector<LibraryCell> &cells,
                         const std::string &command);

}  // namespace ixsat
