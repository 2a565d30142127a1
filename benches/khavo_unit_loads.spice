*==============================================================================
* khavo_unit_loads.spice  Wiring estimate inside one schematic unit cell
*==============================================================================

* The drawn array carries its own extracted wiring, so these loads sit on the
* bench side and reach the inner nets of the cell instance XUNIT by name.
CFOOT  xunit.foot  0  1f
CTAIL  xunit.tail  0  2f
