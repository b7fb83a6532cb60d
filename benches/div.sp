Divider bench: tap buffer, 4/5 prescaler and P/S counters, load select, band edges of both loads and counts at every N
.include ../spice/prescaler.spice
.include ../spice/pscount.spice
.param benchkind=0
.include divider_runs.sp

.end
