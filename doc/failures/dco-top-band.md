# DCO: top band too close to 1.2 GHz at ss

**Seen in:** hand runs of the first full cut (inverter cell 15/30 um, unit cap 3 x 3
um) at ss 1.71 V 125 C. Band 31 reached 1.239 GHz at fine 111, 3 % above the 1.2 GHz
that must be reached inside the middle 3/4 of the fine code.

**Cause:** the fixed load on each node (fine bank gates and drains, the switches of
the 31 off units, the tap inputs) was large against a 15/30 um inverter, so the
fastest band sat well below the bare ring.

**Fix:** the inverter cell grew to 18/36 um, which brings band 31 at fine 111 to
1.292 GHz at ss 125 C. The unit cap grew to 3.3 x 3.3 um so that band 0 at fine 16
stays at 0.72 GHz at ff -40 C, 10 % under 0.8 GHz. DCO power at 1.2 GHz rose from
4.9 to 5.7 mW (tt 27 C).
