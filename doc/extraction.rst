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

The kit median is the figure ``kit_median_error_tt_extracted_pct`` of the
``reference`` check, the median error of our delay and slew tables against the kit's
at tt. The arcs column gives the ``arcs`` check of the same library.

=====  =======  ======  =======  ============
Mode   Library  inv_8   nand3_2  Arcs
=====  =======  ======  =======  ============
c      5.22%    4.97%   5.25%    pass (44/44)
rc     13.48%   5.53%   15.24%   pass (44/44)
rcall  18.12%   10.15%  19.29%   pass (44/44)
=====  =======  ======  =======  ============

Both runs are on commit ``2f479b3``, with the ``study`` target and
``scripts/study_medians.py`` not yet committed.

* The medians come from ``make study``, which builds each mode into
  ``build/study/MODE`` and runs
  ``signoff run signoff/ixsat.toml -D build=build/study/MODE --only reference``.
* The arcs verdicts come from
  ``signoff run signoff/ixsat.toml -D build=build/study/MODE --only arcs,reference``
  on the same libraries, which gave the same medians again.

Signoff's item names only the furthest cell, which is nand3_2 in every mode, at 5.25%,
15.2% and 19.3%. The cell medians in the table come from ``scripts/study_medians.py``,
which takes the median of each cell's rows in the entries signoff compared.

On the commit before, ``666fccb``, the nand3_2 session failed in rc and rcall. The
first point of each arc had a window from a 5 ps guess for the output transition, and
the output with resistance was still more than 1% of the supply from the rail when
the second edge came. The first window of ``2f479b3`` is long enough, and the c
medians did not move.

Decision
--------

C only is signed off. The RC median over the characterised cells is 13.48%, above the
10% bar, and nand3_2 alone is at 15.24%.

Open
----

* Resistance extraction stays open, with a C median of 5.22% and an RC median of 13.48%.
* Most of the RC error is in nand3_2, at 15.24% against 5.53% for inv_8. We have not
  found where it comes from.
