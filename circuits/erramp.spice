* ------------------------------------------------------------------------------
* erramp.spice  cascoded OTA with current-mode gate driver
* ------------------------------------------------------------------------------

.subckt erramp VIN VSS PDI PDB PG PC VREF FB TAIL NCAS GATE

* --- Input pair ---------------------------------------------------------------
* The n-well is on TAIL, so the pair works at Vsb = 0.
Xref_a     pair_ref   VREF      TAIL        TAIL  sg13_hv_pmos w=9u   l=1u   ad=3.06p  as=3.06p  pd=18.68u ps=18.68u  $ W/L 18 a side, IC 0.01 at 20 nA
Xref_b     pair_ref   VREF      TAIL        TAIL  sg13_hv_pmos w=9u   l=1u   ad=3.06p  as=3.06p  pd=18.68u ps=18.68u  $ gm/ID 25 at no load
Xfb_a      pair_fb    FB        TAIL        TAIL  sg13_hv_pmos w=9u   l=1u   ad=3.06p  as=3.06p  pd=18.68u ps=18.68u  $ Cgd 1.5 fF each
Xfb_b      pair_fb    FB        TAIL        TAIL  sg13_hv_pmos w=9u   l=1u   ad=3.06p  as=3.06p  pd=18.68u ps=18.68u

* --- Cascodes -----------------------------------------------------------------
* Gates are tied to VSS. Each source then settles one Vsg above ground, which
* leaves the pair about VREF of drain voltage in regulation and lets the FB side
* pass the whole tail at wake-up, when FB is near ground.
Xcas_ref   mirror     VSS       pair_ref    TAIL  sg13_hv_pmos w=4u   l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ IC 0.04 at 20 nA, in the pair's well
Xcas_fb    drive      VSS       pair_fb     TAIL  sg13_hv_pmos w=4u   l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* --- Mirror load --------------------------------------------------------------
Xmir_in1   mirror     mirror    mirror_mid  VSS   sg13_lv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ W/L 0.05, IC 0.5 at 20 nA
Xmir_in2   mirror_mid mirror    VSS         VSS   sg13_lv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ 20 um2 a side for matching
Xmir_out1  drive      mirror    output_mid  VSS   sg13_lv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmir_out2  output_mid mirror    VSS         VSS   sg13_lv_nmos w=1u   l=10u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- Output diode and driver --------------------------------------------------
Xdiode1    drive      drive     diode_mid   VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ W/L 0.015, drive 0.14 V at ff no load
Xdiode2    diode_mid  drive     VSS         VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ IC 0.5 at the pedestal
Xdriver1   driver_top drive     driver_mid  VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ 1:1 with the diode
Xdriver2   driver_mid drive     VSS         VSS   sg13_lv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ leaks 0.36 nA at ff, 70 C
Xdrv_cas1  GATE       NCAS      driver_top  VSS   sg13_hv_nmos w=10u  l=1u   ad=3.4p   as=3.4p   pd=20.68u ps=20.68u  $ W/L 20, IC 0.4 at 62 I_P
Xdrv_cas2  GATE       NCAS      driver_top  VSS   sg13_hv_nmos w=10u  l=1u   ad=3.4p   as=3.4p   pd=20.68u ps=20.68u  $ keeps driver_top below NCAS

* --- Pedestal and bleed -------------------------------------------------------
* Two equal copies of I_P/4, each four unit devices in series. The bleed feeds the
* driver's leakage at GATE, and the pedestal puts the same current into the output
* diode, so the OTA itself supplies only I_pass/750 and the drive node stays clear
* of the mirror's knee. Their mismatch is amplified by K and by the sense path's
* positive feedback through the tail: with quarter-width copies a 1 to 2 nA excess
* of bleed made the light-load output burst, so each copy has sixteen times the area.
Xped_src1  ped1       PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ W/L 2/40, I_P/4
Xped_src2  ped2       PG        ped1        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xped_src3  ped3       PG        ped2        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xped_src4  ped_mid    PG        ped3        VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xped_cas   drive      PC        ped_mid     VIN   sg13_hv_pmos w=0.5u l=2u   ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xbleed_src1 bleed1     PG        VIN         VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ matched to the pedestal
Xbleed_src2 bleed2     PG        bleed1      VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xbleed_src3 bleed3     PG        bleed2      VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xbleed_src4 bleed_mid  PG        bleed3      VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xbleed_cas GATE       PC        bleed_mid   VIN   sg13_hv_pmos w=0.5u l=2u   ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* --- Power-down ---------------------------------------------------------------
Xoff       drive      PDI       VSS         VSS   sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u

.ends erramp
