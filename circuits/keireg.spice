* ------------------------------------------------------------------------------
* keireg.spice  nanowatt LDO top, instances only
* ------------------------------------------------------------------------------

.subckt keireg VIN VOUT VSS PD TRIM2 TRIM1 TRIM0

* inputs
Xin    VIN VSS PD TRIM2 TRIM1 TRIM0 PDI PDB TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  inputs

* references
Xptat  VIN VSS PDI PDB PG PC                                   ptat
Xvref  VIN VSS PDI PDB PG PC VREF                              vref
Xbias  VIN VSS PDI PDB PG PC TAIL NCAS PL                      bias

* loop
Xerr   VIN VSS PDI PDB PG PC VREF FB TAIL NCAS GATE            erramp
Xpass  VIN VOUT VSS PDB PL GATE TAIL FB TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  pass

.ends keireg
