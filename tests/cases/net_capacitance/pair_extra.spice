* a third cell, read through the include of pair.spice
.subckt load SAO SAOB VSS
C0 SAO VSS 1.2f
C1 SAOB VSS 1.1f
.ends load
