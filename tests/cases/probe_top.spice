* two-block top for the probe test
.subckt demo VIN VOUT VSS PD
Xref   VIN VSS PD REF                  refblock
Xamp   VIN VSS REF FB VOUT
+      PD                              ampblock
Xdiv   VOUT VSS FB                     divblock
.ends demo
