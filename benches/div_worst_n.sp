* worst N of the divider sweep (make divider-sweep writes this file)
.param nworst=17
