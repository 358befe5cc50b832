* ------------------------------------------------------------------------------
* keireg.spice  nanowatt LDO top, instances only
* ------------------------------------------------------------------------------

.subckt keireg VIN VOUT VSS PD TRIM2 TRIM1 TRIM0

* references
Xptat  VIN VSS PDI PDB PG PC                                   ptat
Xvref  VIN VSS PDI PDB PG PC VREF                              vref
Xbias  VIN VSS PDI PDB PG PC TAIL NCAS PL                      bias

* loop
Xerr   VIN VSS PDI PDB PG PC VREF FB TAIL NCAS GATE            erramp
Xpass  VIN VOUT VSS PD TRIM2 TRIM1 TRIM0 PDI PDB PL GATE TAIL FB  pass

.ends keireg
