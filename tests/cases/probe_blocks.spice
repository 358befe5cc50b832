* block definitions for the probe test
.subckt refblock VIN VSS PD REF
.ends refblock
.subckt ampblock VIN VSS INP INN OUT PD
.ends ampblock
.subckt divblock TOP VSS TAP
.ends divblock
