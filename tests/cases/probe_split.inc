* probe of the two-block top, FB split and a monitor added
Vsup   VIN 0 1.8
Xref   VIN 0 PD REF                    refblock
Xamp   VIN 0 REF FBAMP VOUT PD         ampblock
Xdiv   VOUT 0 FBTAP                    divblock
Vprobe FBTAP FBAMP 0 AC 1
Xmon   monitor REF VIN VIN sg13_hv_pmos w=2u l=10u
