* N of the divider's N sweep, written by make divider-sweep (doc/divider_sweep.md)
.param nworst=19 nleast=21
