* ------------------------------------------------------------------------------
* ptat.spice  weak-inversion beta-multiplier PTAT current
* ------------------------------------------------------------------------------

.subckt ptat VIN VSS PDI PDB PG PC

* --- NMOS pair ----------------------------------------------------------------
* The pair's bulk stays at VSS, so R_P carries U_T ln 8 (54 mV), not n U_T ln 8.
Xn1       d1         ngate     VSS        VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u   $ gm/ID 27, IC 0.2, 32 um2 for matching
Xn8a      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u   $ unit of the 8x side, gm/ID 28
Xn8b      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8c      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8d      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8e      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8f      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8g      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
Xn8h      d8         ngate     rtop       VSS   sg13_hv_nmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u

* --- NMOS cascodes ------------------------------------------------------------
* Small, because Xnc8's drain and overlap capacitance is most of PG's capacitance
* to ground, which turns a VIN edge into a spike in every copy of I_P.
Xnc1      ngate      ncasc     d1         VSS   sg13_hv_nmos w=1u   l=1u   ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ holds d1 near 0.13 V
Xnc8a     PG         ncasc     d8         VSS   sg13_hv_nmos w=2u   l=1u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ 8x of Xnc1, equal Vds on both halves
Xnc8b     PG         ncasc     d8         VSS   sg13_hv_nmos w=2u   l=1u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xnc8c     PG         ncasc     d8         VSS   sg13_hv_nmos w=2u   l=1u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xnc8d     PG         ncasc     d8         VSS   sg13_hv_nmos w=2u   l=1u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* --- PMOS mirror --------------------------------------------------------------
Xp1       mir1       PG        VIN        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ unit copy, gm/ID 16
Xpc1      ngate      PC        mir1       VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ unit cascode, gm/ID 22
Xp8       mir8       PG        VIN        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpc8      PG         PC        mir8       VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* --- R_P ----------------------------------------------------------------------
* Eight segments of 344 kOhm give 2.75 MOhm. vref uses the same segment.
Xrp1      rtop       rp1       VSS        rhigh w=0.5u l=20.7u b=4
Xrp2      rp1        rp2       VSS        rhigh w=0.5u l=20.7u b=4
Xrp3      rp2        rp3       VSS        rhigh w=0.5u l=20.7u b=4
Xrp4      rp3        rp4       VSS        rhigh w=0.5u l=20.7u b=4
Xrp5      rp4        rp5       VSS        rhigh w=0.5u l=20.7u b=4
Xrp6      rp5        rp6       VSS        rhigh w=0.5u l=20.7u b=4
Xrp7      rp6        rp7       VSS        rhigh w=0.5u l=20.7u b=4
Xrp8      rp7        VSS       VSS        rhigh w=0.5u l=20.7u b=4

* --- PMOS cascode bias --------------------------------------------------------
* The weak diode sets PC so that every unit device under a cascode, in the core
* and in each copy, sits at the same Vsd of 0.10 to 0.19 V.
Xpcs      PC         ngate     VSS        VSS   sg13_hv_nmos w=1u   l=4u   ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ I_P/9
Xpcd1     pb1        PC        VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak diode, W/L 0.3/80
Xpcd2     pb2        PC        pb1        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd3     pb3        PC        pb2        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd4     pb4        PC        pb3        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd5     pb5        PC        pb4        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd6     pb6        PC        pb5        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd7     pb7        PC        pb6        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpcd8     PC         PC        pb7        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --- NMOS cascode bias --------------------------------------------------------
Xncs1     nsrc       PG        VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ source of W/L 0.3/20, I_P/13
Xncs2     ncasc      PG        nsrc       VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xncd1     ncasc      ncasc     nb1        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak diode, W/L 0.3/50
Xncd2     nb1        ncasc     nb2        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xncd3     nb2        ncasc     nb3        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xncd4     nb3        ncasc     nb4        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xncd5     nb4        ncasc     VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --- Start-up -----------------------------------------------------------------
* arm_n starts low, held near VIN/4 by Xcarm and Xcarm_vin while VIN ramps and
* at VSS by Xarm_pd in power-down, so Xinj_ng and Xinj_nc drive ngate and ncasc.
* The 8x side and R_P then limit what reaches PG to a few I_P. Once the cascoded
* copy Xdet conducts, arm_n rises to VIN and, having no load, stays there, so only
* leakage flows.
Xcarm     arm_n      VSS       cap_cmim w=7u l=7u   $ 74 fF, holds the kick on while VIN ramps
Xcarm_vin arm_n      VIN       cap_cmim w=4u l=4u   $ 24 fF, lifts arm_n with a VIN step so the kick stays off
Xarm_pd   arm_n      PDI       VSS        VSS   sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xarm_leak arm_n      VSS       VSS        VSS   sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ leakage only, re-arms after a brown-out
Xkick_en  kick_s     PDI       VIN        VIN   sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xinj_ng   ngate      arm_n     kick_s     VIN   sg13_hv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ strong, the 8x side limits the PG current
Xinj_nc   ncasc      arm_n     kick_s     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdet      det_m      PG        VIN        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ cascoded copy, a floating PG cannot lift arm_n
Xdet_c    arm_n      PC        det_m      VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
* A floating PG can settle low with PC high, which cuts the PG diode. Xpc_clamp then
* pulls PC to one threshold above PG. In operation PC sits 0.1 V below PG.
Xpc_clamp VSS        PG        PC         VIN   sg13_hv_pmos w=0.3u l=2u   ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --- Power-down ---------------------------------------------------------------
Xpg_off   PG         PDB       VIN        VIN   sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpc_off   PC         PDB       VIN        VIN   sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xng_off   ngate      PDI       VSS        VSS   sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xnc_off   ncasc      PDI       VSS        VSS   sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

.ends ptat
