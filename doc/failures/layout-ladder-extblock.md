# layout: ladder units without EXTBlock

The first drawn ladder passed DRC, but LVS found no rppd in it: 0 resistors in the layout against 16 in the schematic, and every switch output left unmatched. layout/dac_r2r.tcl wrote its EXTBlock cells to extblock.gds and read them back, but without `gds readonly true`, so Magic dropped layer 111/0 on reading and the units were plain poly again.

The script now sets `gds readonly true` before it reads extblock.gds, as layout/bandgap.tcl has it before the kit's cells. LVS then matched at the first run.
