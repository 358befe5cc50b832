* ------------------------------------------------------------------------------
* pass.spice  pass device, trim divider and power-down inputs
* ------------------------------------------------------------------------------

.subckt pass VIN VOUT VSS PD TRIM2 TRIM1 TRIM0 PDI PDB PG GATE TAIL FB

* --- PD and trim inputs -------------------------------------------------------
Xpdb_n    PDB        PD        VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ L 1u for low off-current at 70 C
Xpdb_p    PDB        PD        VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ trip near VIN/2
Xpdi_n    PDI        PDB       VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpdi_p    PDI        PDB       VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt2c_n    trim2_c    TRIM2     VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt2c_p    trim2_c    TRIM2     VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt2t_n    trim2_t    trim2_c   VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt2t_p    trim2_t    trim2_c   VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt1c_n    trim1_c    TRIM1     VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt1c_p    trim1_c    TRIM1     VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt1t_n    trim1_t    trim1_c   VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt1t_p    trim1_t    trim1_c   VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt0c_n    trim0_c    TRIM0     VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt0c_p    trim0_c    TRIM0     VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xt0t_n    trim0_t    trim0_c   VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xt0t_p    trim0_t    trim0_c   VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* --- Pass device --------------------------------------------------------------
* Fifty units of W/L 1.2. L 1u keeps the DIBL step of K under 7 % from VIN 1.5 to 3.3 V.
Xpass01   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u   $ gm/ID 23 at 1 uA, 11 at 20 uA
Xpass02   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass03   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass04   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass05   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass06   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass07   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass08   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass09   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass10   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass11   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass12   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass13   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass14   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass15   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass16   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass17   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass18   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass19   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass20   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass21   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass22   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass23   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass24   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass25   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass26   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass27   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass28   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass29   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass30   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass31   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass32   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass33   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass34   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass35   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass36   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass37   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass38   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass39   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass40   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass41   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass42   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass43   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass44   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass45   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass46   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass47   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass48   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass49   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xpass50   VOUT       GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u

* --- Gate diode ---------------------------------------------------------------
Xdiode01  diode1     GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u   $ ten pass units in series, W/L 0.12, K = 500
Xdiode02  diode2     GATE      diode1     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode03  diode3     GATE      diode2     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode04  diode4     GATE      diode3     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode05  diode5     GATE      diode4     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode06  diode6     GATE      diode5     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode07  diode7     GATE      diode6     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode08  diode8     GATE      diode7     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode09  diode9     GATE      diode8     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode10  GATE       GATE      diode9     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u

* --- Sense copy and limit -----------------------------------------------------
* The limit sits below the sense copy, in its own n-well, so the copy sees exactly the
* pass device's Vgs and keeps n U_T ln(20 I_P / I) of Vds until the limit takes over.
Xsense11  sense1a    GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u   $ five strings of three pass units, W/L 2 (1:30)
Xsense12  sense1b    GATE      sense1a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense13  sense      GATE      sense1b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense21  sense2a    GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense22  sense2b    GATE      sense2a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense23  sense      GATE      sense2b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense31  sense3a    GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense32  sense3b    GATE      sense3a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense33  sense      GATE      sense3b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense41  sense4a    GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense42  sense4b    GATE      sense4a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense43  sense      GATE      sense4b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense51  sense5a    GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense52  sense5b    GATE      sense5a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense53  sense      GATE      sense5b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xlimit01  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copies of I_P, 20 I_P in all
Xlimit02  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit03  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit04  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit05  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit06  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit07  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit08  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit09  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit10  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit11  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit12  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit13  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit14  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit15  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit16  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit17  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit18  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit19  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit20  TAIL       PG        sense      sense sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* --- Power-down switch --------------------------------------------------------
Xgate_off GATE       PDB       VIN        VIN   sg13_hv_pmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ W/L 1, outdrives a 22 I_P sink

* --- Divider ------------------------------------------------------------------
* 246.5 units of 97.4 kOhm (typ), 24.0 MOhm in all, with the taps for codes 0 to 7 at
* 117, 112.5, 108.5, 104.5, 101, 97.5, 94.5 and 91.5 units above VSS. A half unit is a
* parallel pair, so every tap ratio is set by count.
Xdiv001   VSS        div001    VSS        rhigh w=0.5u l=30u b=0   $ 97.4 kOhm unit, 71 squares
Xdiv002   VSS        div001    VSS        rhigh w=0.5u l=30u b=0
Xdiv003   div001     div002    VSS        rhigh w=0.5u l=30u b=0
Xdiv004   div002     div003    VSS        rhigh w=0.5u l=30u b=0
Xdiv005   div003     div004    VSS        rhigh w=0.5u l=30u b=0
Xdiv006   div004     div005    VSS        rhigh w=0.5u l=30u b=0
Xdiv007   div005     div006    VSS        rhigh w=0.5u l=30u b=0
Xdiv008   div006     div007    VSS        rhigh w=0.5u l=30u b=0
Xdiv009   div007     div008    VSS        rhigh w=0.5u l=30u b=0
Xdiv010   div008     div009    VSS        rhigh w=0.5u l=30u b=0
Xdiv011   div009     div010    VSS        rhigh w=0.5u l=30u b=0
Xdiv012   div010     div011    VSS        rhigh w=0.5u l=30u b=0
Xdiv013   div011     div012    VSS        rhigh w=0.5u l=30u b=0
Xdiv014   div012     div013    VSS        rhigh w=0.5u l=30u b=0
Xdiv015   div013     div014    VSS        rhigh w=0.5u l=30u b=0
Xdiv016   div014     div015    VSS        rhigh w=0.5u l=30u b=0
Xdiv017   div015     div016    VSS        rhigh w=0.5u l=30u b=0
Xdiv018   div016     div017    VSS        rhigh w=0.5u l=30u b=0
Xdiv019   div017     div018    VSS        rhigh w=0.5u l=30u b=0
Xdiv020   div018     div019    VSS        rhigh w=0.5u l=30u b=0
Xdiv021   div019     div020    VSS        rhigh w=0.5u l=30u b=0
Xdiv022   div020     div021    VSS        rhigh w=0.5u l=30u b=0
Xdiv023   div021     div022    VSS        rhigh w=0.5u l=30u b=0
Xdiv024   div022     div023    VSS        rhigh w=0.5u l=30u b=0
Xdiv025   div023     div024    VSS        rhigh w=0.5u l=30u b=0
Xdiv026   div024     div025    VSS        rhigh w=0.5u l=30u b=0
Xdiv027   div025     div026    VSS        rhigh w=0.5u l=30u b=0
Xdiv028   div026     div027    VSS        rhigh w=0.5u l=30u b=0
Xdiv029   div027     div028    VSS        rhigh w=0.5u l=30u b=0
Xdiv030   div028     div029    VSS        rhigh w=0.5u l=30u b=0
Xdiv031   div029     div030    VSS        rhigh w=0.5u l=30u b=0
Xdiv032   div030     div031    VSS        rhigh w=0.5u l=30u b=0
Xdiv033   div031     div032    VSS        rhigh w=0.5u l=30u b=0
Xdiv034   div032     div033    VSS        rhigh w=0.5u l=30u b=0
Xdiv035   div033     div034    VSS        rhigh w=0.5u l=30u b=0
Xdiv036   div034     div035    VSS        rhigh w=0.5u l=30u b=0
Xdiv037   div035     div036    VSS        rhigh w=0.5u l=30u b=0
Xdiv038   div036     div037    VSS        rhigh w=0.5u l=30u b=0
Xdiv039   div037     div038    VSS        rhigh w=0.5u l=30u b=0
Xdiv040   div038     div039    VSS        rhigh w=0.5u l=30u b=0
Xdiv041   div039     div040    VSS        rhigh w=0.5u l=30u b=0
Xdiv042   div040     div041    VSS        rhigh w=0.5u l=30u b=0
Xdiv043   div041     div042    VSS        rhigh w=0.5u l=30u b=0
Xdiv044   div042     div043    VSS        rhigh w=0.5u l=30u b=0
Xdiv045   div043     div044    VSS        rhigh w=0.5u l=30u b=0
Xdiv046   div044     div045    VSS        rhigh w=0.5u l=30u b=0
Xdiv047   div045     div046    VSS        rhigh w=0.5u l=30u b=0
Xdiv048   div046     div047    VSS        rhigh w=0.5u l=30u b=0
Xdiv049   div047     div048    VSS        rhigh w=0.5u l=30u b=0
Xdiv050   div048     div049    VSS        rhigh w=0.5u l=30u b=0
Xdiv051   div049     div050    VSS        rhigh w=0.5u l=30u b=0
Xdiv052   div050     div051    VSS        rhigh w=0.5u l=30u b=0
Xdiv053   div051     div052    VSS        rhigh w=0.5u l=30u b=0
Xdiv054   div052     div053    VSS        rhigh w=0.5u l=30u b=0
Xdiv055   div053     div054    VSS        rhigh w=0.5u l=30u b=0
Xdiv056   div054     div055    VSS        rhigh w=0.5u l=30u b=0
Xdiv057   div055     div056    VSS        rhigh w=0.5u l=30u b=0
Xdiv058   div056     div057    VSS        rhigh w=0.5u l=30u b=0
Xdiv059   div057     div058    VSS        rhigh w=0.5u l=30u b=0
Xdiv060   div058     div059    VSS        rhigh w=0.5u l=30u b=0
Xdiv061   div059     div060    VSS        rhigh w=0.5u l=30u b=0
Xdiv062   div060     div061    VSS        rhigh w=0.5u l=30u b=0
Xdiv063   div061     div062    VSS        rhigh w=0.5u l=30u b=0
Xdiv064   div062     div063    VSS        rhigh w=0.5u l=30u b=0
Xdiv065   div063     div064    VSS        rhigh w=0.5u l=30u b=0
Xdiv066   div064     div065    VSS        rhigh w=0.5u l=30u b=0
Xdiv067   div065     div066    VSS        rhigh w=0.5u l=30u b=0
Xdiv068   div066     div067    VSS        rhigh w=0.5u l=30u b=0
Xdiv069   div067     div068    VSS        rhigh w=0.5u l=30u b=0
Xdiv070   div068     div069    VSS        rhigh w=0.5u l=30u b=0
Xdiv071   div069     div070    VSS        rhigh w=0.5u l=30u b=0
Xdiv072   div070     div071    VSS        rhigh w=0.5u l=30u b=0
Xdiv073   div071     div072    VSS        rhigh w=0.5u l=30u b=0
Xdiv074   div072     div073    VSS        rhigh w=0.5u l=30u b=0
Xdiv075   div073     div074    VSS        rhigh w=0.5u l=30u b=0
Xdiv076   div074     div075    VSS        rhigh w=0.5u l=30u b=0
Xdiv077   div075     div076    VSS        rhigh w=0.5u l=30u b=0
Xdiv078   div076     div077    VSS        rhigh w=0.5u l=30u b=0
Xdiv079   div077     div078    VSS        rhigh w=0.5u l=30u b=0
Xdiv080   div078     div079    VSS        rhigh w=0.5u l=30u b=0
Xdiv081   div079     div080    VSS        rhigh w=0.5u l=30u b=0
Xdiv082   div080     div081    VSS        rhigh w=0.5u l=30u b=0
Xdiv083   div081     div082    VSS        rhigh w=0.5u l=30u b=0
Xdiv084   div082     div083    VSS        rhigh w=0.5u l=30u b=0
Xdiv085   div083     div084    VSS        rhigh w=0.5u l=30u b=0
Xdiv086   div084     div085    VSS        rhigh w=0.5u l=30u b=0
Xdiv087   div085     div086    VSS        rhigh w=0.5u l=30u b=0
Xdiv088   div086     div087    VSS        rhigh w=0.5u l=30u b=0
Xdiv089   div087     div088    VSS        rhigh w=0.5u l=30u b=0
Xdiv090   div088     div089    VSS        rhigh w=0.5u l=30u b=0
Xdiv091   div089     div090    VSS        rhigh w=0.5u l=30u b=0
Xdiv092   div090     div091    VSS        rhigh w=0.5u l=30u b=0
Xdiv093   div091     tap7      VSS        rhigh w=0.5u l=30u b=0
Xdiv094   tap7       div092    VSS        rhigh w=0.5u l=30u b=0
Xdiv095   div092     div093    VSS        rhigh w=0.5u l=30u b=0
Xdiv096   div093     tap6      VSS        rhigh w=0.5u l=30u b=0
Xdiv097   tap6       div094    VSS        rhigh w=0.5u l=30u b=0
Xdiv098   div094     div095    VSS        rhigh w=0.5u l=30u b=0
Xdiv099   div095     tap5      VSS        rhigh w=0.5u l=30u b=0
Xdiv100   tap5       div096    VSS        rhigh w=0.5u l=30u b=0
Xdiv101   tap5       div096    VSS        rhigh w=0.5u l=30u b=0
Xdiv102   div096     div097    VSS        rhigh w=0.5u l=30u b=0
Xdiv103   div097     div098    VSS        rhigh w=0.5u l=30u b=0
Xdiv104   div098     tap4      VSS        rhigh w=0.5u l=30u b=0
Xdiv105   tap4       div099    VSS        rhigh w=0.5u l=30u b=0
Xdiv106   tap4       div099    VSS        rhigh w=0.5u l=30u b=0
Xdiv107   div099     div100    VSS        rhigh w=0.5u l=30u b=0
Xdiv108   div100     div101    VSS        rhigh w=0.5u l=30u b=0
Xdiv109   div101     tap3      VSS        rhigh w=0.5u l=30u b=0
Xdiv110   tap3       div102    VSS        rhigh w=0.5u l=30u b=0
Xdiv111   div102     div103    VSS        rhigh w=0.5u l=30u b=0
Xdiv112   div103     div104    VSS        rhigh w=0.5u l=30u b=0
Xdiv113   div104     tap2      VSS        rhigh w=0.5u l=30u b=0
Xdiv114   tap2       div105    VSS        rhigh w=0.5u l=30u b=0
Xdiv115   div105     div106    VSS        rhigh w=0.5u l=30u b=0
Xdiv116   div106     div107    VSS        rhigh w=0.5u l=30u b=0
Xdiv117   div107     tap1      VSS        rhigh w=0.5u l=30u b=0
Xdiv118   tap1       div108    VSS        rhigh w=0.5u l=30u b=0
Xdiv119   tap1       div108    VSS        rhigh w=0.5u l=30u b=0
Xdiv120   div108     div109    VSS        rhigh w=0.5u l=30u b=0
Xdiv121   div109     div110    VSS        rhigh w=0.5u l=30u b=0
Xdiv122   div110     div111    VSS        rhigh w=0.5u l=30u b=0
Xdiv123   div111     tap0      VSS        rhigh w=0.5u l=30u b=0
Xdiv124   tap0       div112    VSS        rhigh w=0.5u l=30u b=0
Xdiv125   tap0       div112    VSS        rhigh w=0.5u l=30u b=0
Xdiv126   div112     div113    VSS        rhigh w=0.5u l=30u b=0
Xdiv127   div113     div114    VSS        rhigh w=0.5u l=30u b=0
Xdiv128   div114     div115    VSS        rhigh w=0.5u l=30u b=0
Xdiv129   div115     div116    VSS        rhigh w=0.5u l=30u b=0
Xdiv130   div116     div117    VSS        rhigh w=0.5u l=30u b=0
Xdiv131   div117     div118    VSS        rhigh w=0.5u l=30u b=0
Xdiv132   div118     div119    VSS        rhigh w=0.5u l=30u b=0
Xdiv133   div119     div120    VSS        rhigh w=0.5u l=30u b=0
Xdiv134   div120     div121    VSS        rhigh w=0.5u l=30u b=0
Xdiv135   div121     div122    VSS        rhigh w=0.5u l=30u b=0
Xdiv136   div122     div123    VSS        rhigh w=0.5u l=30u b=0
Xdiv137   div123     div124    VSS        rhigh w=0.5u l=30u b=0
Xdiv138   div124     div125    VSS        rhigh w=0.5u l=30u b=0
Xdiv139   div125     div126    VSS        rhigh w=0.5u l=30u b=0
Xdiv140   div126     div127    VSS        rhigh w=0.5u l=30u b=0
Xdiv141   div127     div128    VSS        rhigh w=0.5u l=30u b=0
Xdiv142   div128     div129    VSS        rhigh w=0.5u l=30u b=0
Xdiv143   div129     div130    VSS        rhigh w=0.5u l=30u b=0
Xdiv144   div130     div131    VSS        rhigh w=0.5u l=30u b=0
Xdiv145   div131     div132    VSS        rhigh w=0.5u l=30u b=0
Xdiv146   div132     div133    VSS        rhigh w=0.5u l=30u b=0
Xdiv147   div133     div134    VSS        rhigh w=0.5u l=30u b=0
Xdiv148   div134     div135    VSS        rhigh w=0.5u l=30u b=0
Xdiv149   div135     div136    VSS        rhigh w=0.5u l=30u b=0
Xdiv150   div136     div137    VSS        rhigh w=0.5u l=30u b=0
Xdiv151   div137     div138    VSS        rhigh w=0.5u l=30u b=0
Xdiv152   div138     div139    VSS        rhigh w=0.5u l=30u b=0
Xdiv153   div139     div140    VSS        rhigh w=0.5u l=30u b=0
Xdiv154   div140     div141    VSS        rhigh w=0.5u l=30u b=0
Xdiv155   div141     div142    VSS        rhigh w=0.5u l=30u b=0
Xdiv156   div142     div143    VSS        rhigh w=0.5u l=30u b=0
Xdiv157   div143     div144    VSS        rhigh w=0.5u l=30u b=0
Xdiv158   div144     div145    VSS        rhigh w=0.5u l=30u b=0
Xdiv159   div145     div146    VSS        rhigh w=0.5u l=30u b=0
Xdiv160   div146     div147    VSS        rhigh w=0.5u l=30u b=0
Xdiv161   div147     div148    VSS        rhigh w=0.5u l=30u b=0
Xdiv162   div148     div149    VSS        rhigh w=0.5u l=30u b=0
Xdiv163   div149     div150    VSS        rhigh w=0.5u l=30u b=0
Xdiv164   div150     div151    VSS        rhigh w=0.5u l=30u b=0
Xdiv165   div151     div152    VSS        rhigh w=0.5u l=30u b=0
Xdiv166   div152     div153    VSS        rhigh w=0.5u l=30u b=0
Xdiv167   div153     div154    VSS        rhigh w=0.5u l=30u b=0
Xdiv168   div154     div155    VSS        rhigh w=0.5u l=30u b=0
Xdiv169   div155     div156    VSS        rhigh w=0.5u l=30u b=0
Xdiv170   div156     div157    VSS        rhigh w=0.5u l=30u b=0
Xdiv171   div157     div158    VSS        rhigh w=0.5u l=30u b=0
Xdiv172   div158     div159    VSS        rhigh w=0.5u l=30u b=0
Xdiv173   div159     div160    VSS        rhigh w=0.5u l=30u b=0
Xdiv174   div160     div161    VSS        rhigh w=0.5u l=30u b=0
Xdiv175   div161     div162    VSS        rhigh w=0.5u l=30u b=0
Xdiv176   div162     div163    VSS        rhigh w=0.5u l=30u b=0
Xdiv177   div163     div164    VSS        rhigh w=0.5u l=30u b=0
Xdiv178   div164     div165    VSS        rhigh w=0.5u l=30u b=0
Xdiv179   div165     div166    VSS        rhigh w=0.5u l=30u b=0
Xdiv180   div166     div167    VSS        rhigh w=0.5u l=30u b=0
Xdiv181   div167     div168    VSS        rhigh w=0.5u l=30u b=0
Xdiv182   div168     div169    VSS        rhigh w=0.5u l=30u b=0
Xdiv183   div169     div170    VSS        rhigh w=0.5u l=30u b=0
Xdiv184   div170     div171    VSS        rhigh w=0.5u l=30u b=0
Xdiv185   div171     div172    VSS        rhigh w=0.5u l=30u b=0
Xdiv186   div172     div173    VSS        rhigh w=0.5u l=30u b=0
Xdiv187   div173     div174    VSS        rhigh w=0.5u l=30u b=0
Xdiv188   div174     div175    VSS        rhigh w=0.5u l=30u b=0
Xdiv189   div175     div176    VSS        rhigh w=0.5u l=30u b=0
Xdiv190   div176     div177    VSS        rhigh w=0.5u l=30u b=0
Xdiv191   div177     div178    VSS        rhigh w=0.5u l=30u b=0
Xdiv192   div178     div179    VSS        rhigh w=0.5u l=30u b=0
Xdiv193   div179     div180    VSS        rhigh w=0.5u l=30u b=0
Xdiv194   div180     div181    VSS        rhigh w=0.5u l=30u b=0
Xdiv195   div181     div182    VSS        rhigh w=0.5u l=30u b=0
Xdiv196   div182     div183    VSS        rhigh w=0.5u l=30u b=0
Xdiv197   div183     div184    VSS        rhigh w=0.5u l=30u b=0
Xdiv198   div184     div185    VSS        rhigh w=0.5u l=30u b=0
Xdiv199   div185     div186    VSS        rhigh w=0.5u l=30u b=0
Xdiv200   div186     div187    VSS        rhigh w=0.5u l=30u b=0
Xdiv201   div187     div188    VSS        rhigh w=0.5u l=30u b=0
Xdiv202   div188     div189    VSS        rhigh w=0.5u l=30u b=0
Xdiv203   div189     div190    VSS        rhigh w=0.5u l=30u b=0
Xdiv204   div190     div191    VSS        rhigh w=0.5u l=30u b=0
Xdiv205   div191     div192    VSS        rhigh w=0.5u l=30u b=0
Xdiv206   div192     div193    VSS        rhigh w=0.5u l=30u b=0
Xdiv207   div193     div194    VSS        rhigh w=0.5u l=30u b=0
Xdiv208   div194     div195    VSS        rhigh w=0.5u l=30u b=0
Xdiv209   div195     div196    VSS        rhigh w=0.5u l=30u b=0
Xdiv210   div196     div197    VSS        rhigh w=0.5u l=30u b=0
Xdiv211   div197     div198    VSS        rhigh w=0.5u l=30u b=0
Xdiv212   div198     div199    VSS        rhigh w=0.5u l=30u b=0
Xdiv213   div199     div200    VSS        rhigh w=0.5u l=30u b=0
Xdiv214   div200     div201    VSS        rhigh w=0.5u l=30u b=0
Xdiv215   div201     div202    VSS        rhigh w=0.5u l=30u b=0
Xdiv216   div202     div203    VSS        rhigh w=0.5u l=30u b=0
Xdiv217   div203     div204    VSS        rhigh w=0.5u l=30u b=0
Xdiv218   div204     div205    VSS        rhigh w=0.5u l=30u b=0
Xdiv219   div205     div206    VSS        rhigh w=0.5u l=30u b=0
Xdiv220   div206     div207    VSS        rhigh w=0.5u l=30u b=0
Xdiv221   div207     div208    VSS        rhigh w=0.5u l=30u b=0
Xdiv222   div208     div209    VSS        rhigh w=0.5u l=30u b=0
Xdiv223   div209     div210    VSS        rhigh w=0.5u l=30u b=0
Xdiv224   div210     div211    VSS        rhigh w=0.5u l=30u b=0
Xdiv225   div211     div212    VSS        rhigh w=0.5u l=30u b=0
Xdiv226   div212     div213    VSS        rhigh w=0.5u l=30u b=0
Xdiv227   div213     div214    VSS        rhigh w=0.5u l=30u b=0
Xdiv228   div214     div215    VSS        rhigh w=0.5u l=30u b=0
Xdiv229   div215     div216    VSS        rhigh w=0.5u l=30u b=0
Xdiv230   div216     div217    VSS        rhigh w=0.5u l=30u b=0
Xdiv231   div217     div218    VSS        rhigh w=0.5u l=30u b=0
Xdiv232   div218     div219    VSS        rhigh w=0.5u l=30u b=0
Xdiv233   div219     div220    VSS        rhigh w=0.5u l=30u b=0
Xdiv234   div220     div221    VSS        rhigh w=0.5u l=30u b=0
Xdiv235   div221     div222    VSS        rhigh w=0.5u l=30u b=0
Xdiv236   div222     div223    VSS        rhigh w=0.5u l=30u b=0
Xdiv237   div223     div224    VSS        rhigh w=0.5u l=30u b=0
Xdiv238   div224     div225    VSS        rhigh w=0.5u l=30u b=0
Xdiv239   div225     div226    VSS        rhigh w=0.5u l=30u b=0
Xdiv240   div226     div227    VSS        rhigh w=0.5u l=30u b=0
Xdiv241   div227     div228    VSS        rhigh w=0.5u l=30u b=0
Xdiv242   div228     div229    VSS        rhigh w=0.5u l=30u b=0
Xdiv243   div229     div230    VSS        rhigh w=0.5u l=30u b=0
Xdiv244   div230     div231    VSS        rhigh w=0.5u l=30u b=0
Xdiv245   div231     div232    VSS        rhigh w=0.5u l=30u b=0
Xdiv246   div232     div233    VSS        rhigh w=0.5u l=30u b=0
Xdiv247   div233     div234    VSS        rhigh w=0.5u l=30u b=0
Xdiv248   div234     div235    VSS        rhigh w=0.5u l=30u b=0
Xdiv249   div235     div236    VSS        rhigh w=0.5u l=30u b=0
Xdiv250   div236     div237    VSS        rhigh w=0.5u l=30u b=0
Xdiv251   div237     div238    VSS        rhigh w=0.5u l=30u b=0
Xdiv252   div238     div239    VSS        rhigh w=0.5u l=30u b=0
Xdiv253   div239     div240    VSS        rhigh w=0.5u l=30u b=0
Xdiv254   div240     VOUT      VSS        rhigh w=0.5u l=30u b=0

* --- Tap mux ------------------------------------------------------------------
Xmux0     tap0       trim0_c   sel01      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ W/L 2, under 100 kOhm on at VIN 1.35 V
Xmux1     tap1       trim0_t   sel01      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux2     tap2       trim0_c   sel23      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux3     tap3       trim0_t   sel23      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux4     tap4       trim0_c   sel45      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux5     tap5       trim0_t   sel45      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux6     tap6       trim0_c   sel67      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux7     tap7       trim0_t   sel67      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux01    sel01      trim1_c   sel03      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux23    sel23      trim1_t   sel03      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux45    sel45      trim1_c   sel47      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux67    sel67      trim1_t   sel47      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux03    sel03      trim2_c   FB         VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux47    sel47      trim2_t   FB         VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- FB compensation ----------------------------------------------------------
* The capacitive divider is set near 1:1 rather than at the tap ratio because the
* string's own capacitance to substrate and the mux also load the tap. FB takes the top
* plates, so the bottom-plate parasitic lands on VOUT and VSS.
Xctop1    FB         VOUT       cap_cmim w=12.85u l=12.85u   $ 0.25 pF unit
Xctop2    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xctop3    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xctop4    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xctop5    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xctop6    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xctop7    FB         VOUT       cap_cmim w=12.85u l=12.85u
Xcbot1    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot2    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot3    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot4    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot5    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot6    FB         VSS        cap_cmim w=12.85u l=12.85u
Xcbot7    FB         VSS        cap_cmim w=12.85u l=12.85u

* --- Junction areas -----------------------------------------------------------
* Given on every MOS line above as single-finger values.

* --- Wire loads ---------------------------------------------------------------
Cw_trim2_c  trim2_c    VSS  5f
Cw_trim2_t  trim2_t    VSS  5f
Cw_trim1_c  trim1_c    VSS  5f
Cw_trim1_t  trim1_t    VSS  5f
Cw_trim0_c  trim0_c    VSS  5f
Cw_trim0_t  trim0_t    VSS  5f
Cw_diode1   diode1     VSS  1f
Cw_diode2   diode2     VSS  1f
Cw_diode3   diode3     VSS  1f
Cw_diode4   diode4     VSS  1f
Cw_diode5   diode5     VSS  1f
Cw_diode6   diode6     VSS  1f
Cw_diode7   diode7     VSS  1f
Cw_diode8   diode8     VSS  1f
Cw_diode9   diode9     VSS  1f
Cw_sense1a  sense1a    VSS  1f
Cw_sense1b  sense1b    VSS  1f
Cw_sense2a  sense2a    VSS  1f
Cw_sense2b  sense2b    VSS  1f
Cw_sense3a  sense3a    VSS  1f
Cw_sense3b  sense3b    VSS  1f
Cw_sense4a  sense4a    VSS  1f
Cw_sense4b  sense4b    VSS  1f
Cw_sense5a  sense5a    VSS  1f
Cw_sense5b  sense5b    VSS  1f
Cw_sense    sense      VSS  3f
Cw_tap0     tap0       VSS  2f
Cw_tap1     tap1       VSS  2f
Cw_tap2     tap2       VSS  2f
Cw_tap3     tap3       VSS  2f
Cw_tap4     tap4       VSS  2f
Cw_tap5     tap5       VSS  2f
Cw_tap6     tap6       VSS  2f
Cw_tap7     tap7       VSS  2f
Cw_sel01    sel01      VSS  2f
Cw_sel23    sel23      VSS  2f
Cw_sel45    sel45      VSS  2f
Cw_sel67    sel67      VSS  2f
Cw_sel03    sel03      VSS  2f
Cw_sel47    sel47      VSS  2f
Cw_div001   div001     VSS  1f
Cw_div002   div002     VSS  1f
Cw_div003   div003     VSS  1f
Cw_div004   div004     VSS  1f
Cw_div005   div005     VSS  1f
Cw_div006   div006     VSS  1f
Cw_div007   div007     VSS  1f
Cw_div008   div008     VSS  1f
Cw_div009   div009     VSS  1f
Cw_div010   div010     VSS  1f
Cw_div011   div011     VSS  1f
Cw_div012   div012     VSS  1f
Cw_div013   div013     VSS  1f
Cw_div014   div014     VSS  1f
Cw_div015   div015     VSS  1f
Cw_div016   div016     VSS  1f
Cw_div017   div017     VSS  1f
Cw_div018   div018     VSS  1f
Cw_div019   div019     VSS  1f
Cw_div020   div020     VSS  1f
Cw_div021   div021     VSS  1f
Cw_div022   div022     VSS  1f
Cw_div023   div023     VSS  1f
Cw_div024   div024     VSS  1f
Cw_div025   div025     VSS  1f
Cw_div026   div026     VSS  1f
Cw_div027   div027     VSS  1f
Cw_div028   div028     VSS  1f
Cw_div029   div029     VSS  1f
Cw_div030   div030     VSS  1f
Cw_div031   div031     VSS  1f
Cw_div032   div032     VSS  1f
Cw_div033   div033     VSS  1f
Cw_div034   div034     VSS  1f
Cw_div035   div035     VSS  1f
Cw_div036   div036     VSS  1f
Cw_div037   div037     VSS  1f
Cw_div038   div038     VSS  1f
Cw_div039   div039     VSS  1f
Cw_div040   div040     VSS  1f
Cw_div041   div041     VSS  1f
Cw_div042   div042     VSS  1f
Cw_div043   div043     VSS  1f
Cw_div044   div044     VSS  1f
Cw_div045   div045     VSS  1f
Cw_div046   div046     VSS  1f
Cw_div047   div047     VSS  1f
Cw_div048   div048     VSS  1f
Cw_div049   div049     VSS  1f
Cw_div050   div050     VSS  1f
Cw_div051   div051     VSS  1f
Cw_div052   div052     VSS  1f
Cw_div053   div053     VSS  1f
Cw_div054   div054     VSS  1f
Cw_div055   div055     VSS  1f
Cw_div056   div056     VSS  1f
Cw_div057   div057     VSS  1f
Cw_div058   div058     VSS  1f
Cw_div059   div059     VSS  1f
Cw_div060   div060     VSS  1f
Cw_div061   div061     VSS  1f
Cw_div062   div062     VSS  1f
Cw_div063   div063     VSS  1f
Cw_div064   div064     VSS  1f
Cw_div065   div065     VSS  1f
Cw_div066   div066     VSS  1f
Cw_div067   div067     VSS  1f
Cw_div068   div068     VSS  1f
Cw_div069   div069     VSS  1f
Cw_div070   div070     VSS  1f
Cw_div071   div071     VSS  1f
Cw_div072   div072     VSS  1f
Cw_div073   div073     VSS  1f
Cw_div074   div074     VSS  1f
Cw_div075   div075     VSS  1f
Cw_div076   div076     VSS  1f
Cw_div077   div077     VSS  1f
Cw_div078   div078     VSS  1f
Cw_div079   div079     VSS  1f
Cw_div080   div080     VSS  1f
Cw_div081   div081     VSS  1f
Cw_div082   div082     VSS  1f
Cw_div083   div083     VSS  1f
Cw_div084   div084     VSS  1f
Cw_div085   div085     VSS  1f
Cw_div086   div086     VSS  1f
Cw_div087   div087     VSS  1f
Cw_div088   div088     VSS  1f
Cw_div089   div089     VSS  1f
Cw_div090   div090     VSS  1f
Cw_div091   div091     VSS  1f
Cw_div092   div092     VSS  1f
Cw_div093   div093     VSS  1f
Cw_div094   div094     VSS  1f
Cw_div095   div095     VSS  1f
Cw_div096   div096     VSS  1f
Cw_div097   div097     VSS  1f
Cw_div098   div098     VSS  1f
Cw_div099   div099     VSS  1f
Cw_div100   div100     VSS  1f
Cw_div101   div101     VSS  1f
Cw_div102   div102     VSS  1f
Cw_div103   div103     VSS  1f
Cw_div104   div104     VSS  1f
Cw_div105   div105     VSS  1f
Cw_div106   div106     VSS  1f
Cw_div107   div107     VSS  1f
Cw_div108   div108     VSS  1f
Cw_div109   div109     VSS  1f
Cw_div110   div110     VSS  1f
Cw_div111   div111     VSS  1f
Cw_div112   div112     VSS  1f
Cw_div113   div113     VSS  1f
Cw_div114   div114     VSS  1f
Cw_div115   div115     VSS  1f
Cw_div116   div116     VSS  1f
Cw_div117   div117     VSS  1f
Cw_div118   div118     VSS  1f
Cw_div119   div119     VSS  1f
Cw_div120   div120     VSS  1f
Cw_div121   div121     VSS  1f
Cw_div122   div122     VSS  1f
Cw_div123   div123     VSS  1f
Cw_div124   div124     VSS  1f
Cw_div125   div125     VSS  1f
Cw_div126   div126     VSS  1f
Cw_div127   div127     VSS  1f
Cw_div128   div128     VSS  1f
Cw_div129   div129     VSS  1f
Cw_div130   div130     VSS  1f
Cw_div131   div131     VSS  1f
Cw_div132   div132     VSS  1f
Cw_div133   div133     VSS  1f
Cw_div134   div134     VSS  1f
Cw_div135   div135     VSS  1f
Cw_div136   div136     VSS  1f
Cw_div137   div137     VSS  1f
Cw_div138   div138     VSS  1f
Cw_div139   div139     VSS  1f
Cw_div140   div140     VSS  1f
Cw_div141   div141     VSS  1f
Cw_div142   div142     VSS  1f
Cw_div143   div143     VSS  1f
Cw_div144   div144     VSS  1f
Cw_div145   div145     VSS  1f
Cw_div146   div146     VSS  1f
Cw_div147   div147     VSS  1f
Cw_div148   div148     VSS  1f
Cw_div149   div149     VSS  1f
Cw_div150   div150     VSS  1f
Cw_div151   div151     VSS  1f
Cw_div152   div152     VSS  1f
Cw_div153   div153     VSS  1f
Cw_div154   div154     VSS  1f
Cw_div155   div155     VSS  1f
Cw_div156   div156     VSS  1f
Cw_div157   div157     VSS  1f
Cw_div158   div158     VSS  1f
Cw_div159   div159     VSS  1f
Cw_div160   div160     VSS  1f
Cw_div161   div161     VSS  1f
Cw_div162   div162     VSS  1f
Cw_div163   div163     VSS  1f
Cw_div164   div164     VSS  1f
Cw_div165   div165     VSS  1f
Cw_div166   div166     VSS  1f
Cw_div167   div167     VSS  1f
Cw_div168   div168     VSS  1f
Cw_div169   div169     VSS  1f
Cw_div170   div170     VSS  1f
Cw_div171   div171     VSS  1f
Cw_div172   div172     VSS  1f
Cw_div173   div173     VSS  1f
Cw_div174   div174     VSS  1f
Cw_div175   div175     VSS  1f
Cw_div176   div176     VSS  1f
Cw_div177   div177     VSS  1f
Cw_div178   div178     VSS  1f
Cw_div179   div179     VSS  1f
Cw_div180   div180     VSS  1f
Cw_div181   div181     VSS  1f
Cw_div182   div182     VSS  1f
Cw_div183   div183     VSS  1f
Cw_div184   div184     VSS  1f
Cw_div185   div185     VSS  1f
Cw_div186   div186     VSS  1f
Cw_div187   div187     VSS  1f
Cw_div188   div188     VSS  1f
Cw_div189   div189     VSS  1f
Cw_div190   div190     VSS  1f
Cw_div191   div191     VSS  1f
Cw_div192   div192     VSS  1f
Cw_div193   div193     VSS  1f
Cw_div194   div194     VSS  1f
Cw_div195   div195     VSS  1f
Cw_div196   div196     VSS  1f
Cw_div197   div197     VSS  1f
Cw_div198   div198     VSS  1f
Cw_div199   div199     VSS  1f
Cw_div200   div200     VSS  1f
Cw_div201   div201     VSS  1f
Cw_div202   div202     VSS  1f
Cw_div203   div203     VSS  1f
Cw_div204   div204     VSS  1f
Cw_div205   div205     VSS  1f
Cw_div206   div206     VSS  1f
Cw_div207   div207     VSS  1f
Cw_div208   div208     VSS  1f
Cw_div209   div209     VSS  1f
Cw_div210   div210     VSS  1f
Cw_div211   div211     VSS  1f
Cw_div212   div212     VSS  1f
Cw_div213   div213     VSS  1f
Cw_div214   div214     VSS  1f
Cw_div215   div215     VSS  1f
Cw_div216   div216     VSS  1f
Cw_div217   div217     VSS  1f
Cw_div218   div218     VSS  1f
Cw_div219   div219     VSS  1f
Cw_div220   div220     VSS  1f
Cw_div221   div221     VSS  1f
Cw_div222   div222     VSS  1f
Cw_div223   div223     VSS  1f
Cw_div224   div224     VSS  1f
Cw_div225   div225     VSS  1f
Cw_div226   div226     VSS  1f
Cw_div227   div227     VSS  1f
Cw_div228   div228     VSS  1f
Cw_div229   div229     VSS  1f
Cw_div230   div230     VSS  1f
Cw_div231   div231     VSS  1f
Cw_div232   div232     VSS  1f
Cw_div233   div233     VSS  1f
Cw_div234   div234     VSS  1f
Cw_div235   div235     VSS  1f
Cw_div236   div236     VSS  1f
Cw_div237   div237     VSS  1f
Cw_div238   div238     VSS  1f
Cw_div239   div239     VSS  1f
Cw_div240   div240     VSS  1f

.ends pass
