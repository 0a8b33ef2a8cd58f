* two-level deck: a top instance, a cell with a lower cascode device, a kit model skipped
.lib /opt/nokit/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include hbt_cells.spice
vsup vcc 0 1.5
xdut in out vcc 0 pair
.control
xnot a b c npn13g2
.endc
.end
