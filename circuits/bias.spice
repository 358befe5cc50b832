* ------------------------------------------------------------------------------
* bias.spice  OTA tail copies and driver cascode gate
* ------------------------------------------------------------------------------

.subckt bias VIN VSS PDI PDB PG PC TAIL NCAS

* --- Tail ---------------------------------------------------------------------
* Plain copies, because at VIN 1.5 V there is no room for a cascode above the pair.
Xtail1     TAIL        PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copy of I_P
Xtail2     TAIL        PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copy of I_P

* --- Driver cascode gate ------------------------------------------------------
* NCAS is a long hv diode stacked on an lv diode. The long hv stack lifts NCAS so
* that the driver keeps about 0.4 V of drain voltage at the 22 I_P wake-up current.
Xncas_src  ncas_mid    PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ cascoded unit copy
Xncas_cas  NCAS        PC        ncas_mid    VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xncas_hv1  NCAS        NCAS      ncas_hmid1  VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ W/L 0.01, IC 9 at I_P
Xncas_hv2  ncas_hmid1  NCAS      ncas_hmid2  VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xncas_hv3  ncas_hmid2  NCAS      ncas_low    VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xncas_lv1  ncas_low    ncas_low  ncas_lmid   VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ same W/L as the output diode
Xncas_lv2  ncas_lmid   ncas_low  VSS         VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* --- Power-down ---------------------------------------------------------------
Xncas_off  NCAS        PDI       VSS         VSS   sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* --- Wire loads ---------------------------------------------------------------
Cw_tail    TAIL        VSS  5f
Cw_nmid    ncas_mid    VSS  1f
Cw_ncas    NCAS        VSS  3f
Cw_nhmid1  ncas_hmid1  VSS  1f
Cw_nhmid2  ncas_hmid2  VSS  1f
Cw_nlow    ncas_low    VSS  2f
Cw_nlmid   ncas_lmid   VSS  1f

.ends bias
