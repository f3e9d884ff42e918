Extraction
==========

Design
------

Ixsat characterises each cell from its own layout. Magic reads the kit's GDS and
extracts one netlist per cell, ngspice simulates that netlist on the grids in
``tests/cases/grids``, and signoff compares our delay and slew tables with the kit's.
The grids were frozen from the C-only netlists and stay the same for every mode, so
only the netlist differs between the modes below.

``MODE`` selects the extraction, and ``c`` is the mode that is signed off.

* ``c`` runs ``extract all`` and writes ground and coupling capacitance, with every net
  a single node.
* ``rc`` adds ``extresist all`` with VPWR, VGND, VPB and VNB ignored, so signal nets
  become resistor networks while the supplies stay ideal.
* ``rcall`` runs ``extresist all`` on every net, the supplies included.

The rule
--------

The rule was fixed before the study. RC extraction with ideal supplies is signed off
when its kit median over the characterised cells is at most 10%. Otherwise C only is
signed off, and resistance extraction stays open with both medians on record.

Results
-------

The kit median is the figure ``kit_median_error_tt_extracted_pct`` of the ``reference``
check, the median error of our delay and slew tables against the kit's at tt. The cell
medians come from ``scripts/study_medians.py``, which takes the median of each cell's
rows in the entries signoff compared.

=====  =======  ======  =======  =======  =======
Mode   Library  inv_8   nand3_2  a21oi_1  mux2i_1
=====  =======  ======  =======  =======  =======
c      4.99%    4.49%   5.24%    5.16%    4.85%
rc     10.41%   5.26%   15.37%   10.92%   8.72%
rcall  15.69%   9.64%   19.42%   16.84%   13.66%
=====  =======  ======  =======  =======  =======

The run is ``make study CELLS="inv_8 nand3_2 a21oi_1 mux2i_1"`` on commit ``17d71ca``,
which builds each mode into ``build/study/MODE`` from sessions of the frozen Liberty
grid alone (``SESSION=liberty``) and runs
``signoff run signoff/ixsat.toml -D build=build/study/MODE --only reference``. signoff
compared 8376 entries in each mode. The arcs check was not run on the study's
libraries.

The first study, on inv_8 and nand3_2 at commit ``2f479b3`` with the grids frozen then,
gave 5.22%, 13.48% and 18.12% for the three modes.

Decision
--------

C only is signed off. The RC median over the characterised cells is 10.41%, above the
10% bar. nand3_2 alone is at 15.37% with RC and a21oi_1 at 10.92%, while inv_8 moves
from 4.49% to 5.26%.

Open
----

* Resistance extraction stays open, with a C median of 4.99% and an RC median of 10.41%.
* Most of the RC error is in the stacked cells, nand3_2 and a21oi_1. We have not found
  where it comes from.
