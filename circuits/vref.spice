* ------------------------------------------------------------------------------
* vref.spice  0.5 V reference from I_P, rhigh and an lv diode
* ------------------------------------------------------------------------------

.subckt vref VIN VSS PDI PDB PG PC VREF

* --- Cascoded copy of I_P -----------------------------------------------------
* Four unit devices, two in series in each of two rows, carry I_P with half the
* mismatch of one unit. The copy error multiplies the 0.25 V PTAT term.
Xcopy1    crow1      PG        VIN        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ W/L of the unit, 4x its area
Xcopy2    cmid       PG        crow1      VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xcopy3    crow2      PG        VIN        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xcopy4    cmid       PG        crow2      VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xcasc     VREF       PC        cmid       VIN   sg13_hv_pmos w=2u   l=2u   ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ same Vsd as the core mirror

* --- PTAT term ----------------------------------------------------------------
* 36 segments of R_P's kind, so I_P R_T = U_T ln 8 x 36/8, about 0.25 V at 27 C,
* whatever the rhigh corner.
Xrt1      VREF       rt1       VSS        rhigh w=0.5u l=20.7u b=4
Xrt2      rt1        rt2       VSS        rhigh w=0.5u l=20.7u b=4
Xrt3      rt2        rt3       VSS        rhigh w=0.5u l=20.7u b=4
Xrt4      rt3        rt4       VSS        rhigh w=0.5u l=20.7u b=4
Xrt5      rt4        rt5       VSS        rhigh w=0.5u l=20.7u b=4
Xrt6      rt5        rt6       VSS        rhigh w=0.5u l=20.7u b=4
Xrt7      rt6        rt7       VSS        rhigh w=0.5u l=20.7u b=4
Xrt8      rt7        rt8       VSS        rhigh w=0.5u l=20.7u b=4
Xrt9      rt8        rt9       VSS        rhigh w=0.5u l=20.7u b=4
Xrt10     rt9        rt10      VSS        rhigh w=0.5u l=20.7u b=4
Xrt11     rt10       rt11      VSS        rhigh w=0.5u l=20.7u b=4
Xrt12     rt11       rt12      VSS        rhigh w=0.5u l=20.7u b=4
Xrt13     rt12       rt13      VSS        rhigh w=0.5u l=20.7u b=4
Xrt14     rt13       rt14      VSS        rhigh w=0.5u l=20.7u b=4
Xrt15     rt14       rt15      VSS        rhigh w=0.5u l=20.7u b=4
Xrt16     rt15       rt16      VSS        rhigh w=0.5u l=20.7u b=4
Xrt17     rt16       rt17      VSS        rhigh w=0.5u l=20.7u b=4
Xrt18     rt17       rt18      VSS        rhigh w=0.5u l=20.7u b=4
Xrt19     rt18       rt19      VSS        rhigh w=0.5u l=20.7u b=4
Xrt20     rt19       rt20      VSS        rhigh w=0.5u l=20.7u b=4
Xrt21     rt20       rt21      VSS        rhigh w=0.5u l=20.7u b=4
Xrt22     rt21       rt22      VSS        rhigh w=0.5u l=20.7u b=4
Xrt23     rt22       rt23      VSS        rhigh w=0.5u l=20.7u b=4
Xrt24     rt23       rt24      VSS        rhigh w=0.5u l=20.7u b=4
Xrt25     rt24       rt25      VSS        rhigh w=0.5u l=20.7u b=4
Xrt26     rt25       rt26      VSS        rhigh w=0.5u l=20.7u b=4
Xrt27     rt26       rt27      VSS        rhigh w=0.5u l=20.7u b=4
Xrt28     rt27       rt28      VSS        rhigh w=0.5u l=20.7u b=4
Xrt29     rt28       rt29      VSS        rhigh w=0.5u l=20.7u b=4
Xrt30     rt29       rt30      VSS        rhigh w=0.5u l=20.7u b=4
Xrt31     rt30       rt31      VSS        rhigh w=0.5u l=20.7u b=4
Xrt32     rt31       rt32      VSS        rhigh w=0.5u l=20.7u b=4
Xrt33     rt32       rt33      VSS        rhigh w=0.5u l=20.7u b=4
Xrt34     rt33       rt34      VSS        rhigh w=0.5u l=20.7u b=4
Xrt35     rt34       rt35      VSS        rhigh w=0.5u l=20.7u b=4
Xrt36     rt35       ctat      VSS        rhigh w=0.5u l=20.7u b=4

* --- CTAT term ----------------------------------------------------------------
* An lv PMOS diode with its n-well on the source is used because its Vsg extrapolates
* to 0.50 V at 0 K. A diode-connected lv NMOS extrapolates to only 0.38 V and
* could not cancel the slope at 0.5 V.
Xdiode    VSS        VSS       ctat       ctat  sg13_lv_pmos w=4.1u l=1u   ad=1.394p as=1.394p pd=8.88u ps=8.88u   $ gm/ID 31, Vsg 0.25 V, -0.84 mV/K

* --- Filter ---------------------------------------------------------------------
* With R_T the MIM low-passes VREF at about 6 kHz, which smooths the copy's spike on a
* fast VIN edge. VREF still settles in about 0.15 ms after PD release.
Xfilter   VREF       VSS       cap_cmim w=88u l=22.5u   $ 3 pF, top plate on VREF

* --- Power-down ---------------------------------------------------------------
Xvref_off VREF       PDI       VSS        VSS   sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

.ends vref
