* probe of the two-block top with two nets of Xamp swapped and Xdiv missing
Vsup   VIN 0 1.8
Xref   VIN 0 PD REF                    refblock
Xamp   VIN 0 FBAMP REF VOUT PD         ampblock
Vprobe FBTAP FBAMP 0 AC 1
