* ------------------------------------------------------------------------------
* bias.spice  OTA tail, driver cascode gate and limit line
* ------------------------------------------------------------------------------

.subckt bias VIN VSS PDI PDB PG PC TAIL NCAS PL

* --- Tail ---------------------------------------------------------------------
* Plain copies, because at VIN 1.5 V there is no room for a cascode above the pair.
Xtail1     TAIL        PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copy of I_P
Xtail2     TAIL        PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copy of I_P

* --- Driver cascode gate ------------------------------------------------------
* NCAS is a long hv diode stacked on an lv diode. The long hv stack lifts NCAS so
* that the driver keeps about 0.4 V of drain voltage at the 62 I_P wake-up current.
Xncas_src  ncas_mid    PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ cascoded unit copy
Xncas_cas  NCAS        PC        ncas_mid    VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xncas_hv1  NCAS        NCAS      ncas_hmid1  VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ W/L 0.01, IC 9 at I_P
Xncas_hv2  ncas_hmid1  NCAS      ncas_hmid2  VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xncas_hv3  ncas_hmid2  NCAS      ncas_low    VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xncas_lv1  ncas_low    ncas_low  ncas_lmid   VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ same W/L as the output diode
Xncas_lv2  ncas_lmid   ncas_low  VSS         VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* --- Limit line ---------------------------------------------------------------
* The sense limit in pass hangs 2 pF of gate on its bias line, and its drain swings
* with the pass current. On PG that kicked the PTAT into a burst oscillation at
* 20 uA, so the limit gets its own line, a quarter-unit diode fed through an NMOS
* mirror, which keeps PG one-way isolated from it.
Xpl_src    pl_mid      PG        VIN         VIN   sg13_hv_pmos w=0.5u l=10u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ quarter-unit copy, I_P/4
Xpl_cas    pl_n        PC        pl_mid      VIN   sg13_hv_pmos w=0.5u l=2u   ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpl_nd     pl_n        pl_n      VSS         VSS   sg13_hv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ mirror 1:1, IC 0.3
Xpl_nm     PL          pl_n      VSS         VSS   sg13_hv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpl_diode  PL          PL        VIN         VIN   sg13_hv_pmos w=0.5u l=10u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ quarter unit at I_P/4, so PL sits at PG
Xpl_cap    PL          VIN       cap_cmim w=12.85u l=12.85u   $ 0.25 pF holds PL through the limit's drain swing

* --- Bias line bypass ---------------------------------------------------------
* Every copy of I_P sees VIN - PG. On a 10 us VIN edge PG lags by the charge of its
* ground capacitance through the 1.75 MOhm diode, every copy spikes and VOUT is
* pumped up at no load, so PG and PC are tied to VIN with MIM. Top plates on the
* bias lines keep the bottom plate's parasitic on VIN.
Xpg_byp    PG          VIN       cap_cmim w=51.4u l=51.4u   $ 4 pF, five 1.8 V steps pump VOUT under 10 mV
Xpc_byp    PC          VIN       cap_cmim w=25.7u l=25.7u   $ 1 pF

* --- Power-down ---------------------------------------------------------------
Xncas_off  NCAS        PDI       VSS         VSS   sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpl_off    PL          PDB       VIN         VIN   sg13_hv_pmos w=0.5u l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpln_off   pl_n        PDI       VSS         VSS   sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* --- Wire loads ---------------------------------------------------------------
Cw_tail    TAIL        VSS  5f
Cw_nmid    ncas_mid    VSS  1f
Cw_ncas    NCAS        VSS  3f
Cw_nhmid1  ncas_hmid1  VSS  1f
Cw_nhmid2  ncas_hmid2  VSS  1f
Cw_nlow    ncas_low    VSS  2f
Cw_nlmid   ncas_lmid   VSS  1f
Cw_plmid   pl_mid      VSS  1f
Cw_pln     pl_n        VSS  2f
Cw_pl      PL          VSS  5f
* PG and PC run between VIN-tied metal to bias and pass, so their line load is
* mostly to VIN. Ground capacitance on PG is what a VIN edge turns into a spike.
Cw_pg      PG          VIN  20f
Cw_pg_sub  PG          VSS  3f
Cw_pc      PC          VIN  15f
Cw_pc_sub  PC          VSS  3f

.ends bias
