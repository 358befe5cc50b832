* ------------------------------------------------------------------------------
* pass.spice  pass device, trim divider and tap mux
* ------------------------------------------------------------------------------

.subckt pass VIN VOUT VSS PDB PL GATE TAIL FB trim2_c trim2_t trim1_c trim1_t trim0_c trim0_t

* --- Pass device --------------------------------------------------------------
* Fifty fingers of the 1.2u/1u unit, W/L 60. L 1u keeps the DIBL step of K under 7 %
* from VIN 1.5 to 3.3 V.
Xpass      VOUT       GATE      VIN        VIN   sg13_hv_pmos w=60u  l=1u ng=50 ad=11.4p as=11.76p pd=79u ps=82u   $ gm/ID 23 at 1 uA, 11 at 20 uA

* --- Gate diode ---------------------------------------------------------------
Xdiode01   diode1     GATE      VIN        VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u   $ 15 pass units in series, W/L 0.08, K = 750
Xdiode02   diode2     GATE      diode1     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode03   diode3     GATE      diode2     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode04   diode4     GATE      diode3     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode05   diode5     GATE      diode4     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode06   diode6     GATE      diode5     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode07   diode7     GATE      diode6     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode08   diode8     GATE      diode7     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode09   diode9     GATE      diode8     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode10   diode10    GATE      diode9     VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode11   diode11    GATE      diode10    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode12   diode12    GATE      diode11    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode13   diode13    GATE      diode12    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode14   diode14    GATE      diode13    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xdiode15   GATE       GATE      diode14    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u

* --- Sense copy and limit -----------------------------------------------------
* The limit sits above the sense copy with its source on VIN. Below the copy its
* source would swing with the sense current and kick its gate line through the
* limit units' gate capacitance.
* The gate line PL comes from bias, apart from PG.
Xsense011  sense1a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u   $ 8 strings of three pass units, W/L 3.2 (1:19)
Xsense012  sense1b    GATE      sense1a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense013  TAIL       GATE      sense1b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense021  sense2a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense022  sense2b    GATE      sense2a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense023  TAIL       GATE      sense2b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense031  sense3a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense032  sense3b    GATE      sense3a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense033  TAIL       GATE      sense3b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense041  sense4a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense042  sense4b    GATE      sense4a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense043  TAIL       GATE      sense4b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense051  sense5a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense052  sense5b    GATE      sense5a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense053  TAIL       GATE      sense5b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense061  sense6a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense062  sense6b    GATE      sense6a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense063  TAIL       GATE      sense6b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense071  sense7a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense072  sense7b    GATE      sense7a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense073  TAIL       GATE      sense7b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense081  sense8a    GATE      limited    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense082  sense8b    GATE      sense8a    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xsense083  TAIL       GATE      sense8b    VIN   sg13_hv_pmos w=1.2u l=1u    ad=0.408p as=0.408p pd=3.08u  ps=3.08u
Xlimit01   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ unit copies of I_P, 60 I_P in all
Xlimit02   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit03   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit04   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit05   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit06   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit07   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit08   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit09   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit10   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit11   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit12   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit13   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit14   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit15   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit16   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit17   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit18   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit19   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit20   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit21   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit22   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit23   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit24   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit25   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit26   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit27   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit28   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit29   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit30   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit31   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit32   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit33   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit34   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit35   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit36   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit37   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit38   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit39   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit40   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit41   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit42   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit43   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit44   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit45   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit46   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit47   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit48   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit49   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit50   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit51   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit52   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit53   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit54   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit55   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit56   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit57   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit58   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit59   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xlimit60   limited    PL        VIN        VIN   sg13_hv_pmos w=2u   l=10u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* --- Power-down switches ------------------------------------------------------
Xgate_off  GATE       PDB       VIN        VIN   sg13_hv_pmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ W/L 1, outdrives a 62 I_P sink
Xsense_off limited    PDB       VIN        VIN   sg13_hv_pmos w=0.5u l=1u    ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* --- Divider ------------------------------------------------------------------
* 24.0 MOhm at typical. Each segment between taps is one strip of the same width, with
* R = 3.238 kOhm/um x l + 0.32 kOhm of end resistance. The lengths include the ends,
* so every tap ratio holds within 0.005 % at each corner.
Xdiv_tap7  VSS        tap7       VSS        rhigh w=0.5u l=2751.11u b=0   $ ratio 0.371195, code 7
Xdiv_tap6  tap7       tap6       VSS        rhigh w=0.5u l=88.445u b=0    $ 0.383142
Xdiv_tap5  tap6       tap5       VSS        rhigh w=0.5u l=94.335u b=0    $ 0.395883
Xdiv_tap4  tap5       tap4       VSS        rhigh w=0.5u l=100.83u b=0    $ 0.409500
Xdiv_tap3  tap4       tap3       VSS        rhigh w=0.5u l=108.02u b=0    $ 0.424088
Xdiv_tap2  tap3       tap2       VSS        rhigh w=0.5u l=116.01u b=0    $ 0.439754
Xdiv_tap1  tap2       tap1       VSS        rhigh w=0.5u l=124.915u b=0   $ 0.456621
Xdiv_tap0  tap1       tap0       VSS        rhigh w=0.5u l=134.89u b=0    $ 0.474834, code 0
Xdiv_top   tap0       VOUT       VSS        rhigh w=0.5u l=3892.305u b=0

* --- Tap mux ------------------------------------------------------------------
Xmux0      tap0       trim0_c   sel01      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ W/L 2, under 100 kOhm on at VIN 1.35 V
Xmux1      tap1       trim0_t   sel01      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux2      tap2       trim0_c   sel23      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux3      tap3       trim0_t   sel23      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux4      tap4       trim0_c   sel45      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux5      tap5       trim0_t   sel45      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux6      tap6       trim0_c   sel67      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux7      tap7       trim0_t   sel67      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux01     sel01      trim1_c   sel03      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux23     sel23      trim1_t   sel03      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux45     sel45      trim1_c   sel47      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux67     sel67      trim1_t   sel47      VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux03     sel03      trim2_c   FB         VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xmux47     sel47      trim2_t   FB         VSS   sg13_hv_nmos w=1u   l=0.5u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* --- FB compensation ----------------------------------------------------------
* Seven units to VOUT and eight to VSS, more to VOUT than the tap ratio suggests,
* because the string's own 0.7 pF to substrate and the mux also load the tap. FB takes
* the top plates, so the bottom-plate parasitic lands on VOUT and VSS.
Xctop1     FB         VOUT      cap_cmim w=12.85u l=12.85u   $ 0.25 pF unit
Xctop2     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xctop3     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xctop4     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xctop5     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xctop6     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xctop7     FB         VOUT      cap_cmim w=12.85u l=12.85u
Xcbot1     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot2     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot3     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot4     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot5     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot6     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot7     FB         VSS       cap_cmim w=12.85u l=12.85u
Xcbot8     FB         VSS       cap_cmim w=12.85u l=12.85u

* --- Junction areas -----------------------------------------------------------
* Given on every MOS line above as single-finger values.

* --- Wire loads ---------------------------------------------------------------
* lines from other blocks
Cw_gate     GATE       VSS  20f
* stacks
Cw_diode1   diode1     VSS  1f
Cw_diode2   diode2     VSS  1f
Cw_diode3   diode3     VSS  1f
Cw_diode4   diode4     VSS  1f
Cw_diode5   diode5     VSS  1f
Cw_diode6   diode6     VSS  1f
Cw_diode7   diode7     VSS  1f
Cw_diode8   diode8     VSS  1f
Cw_diode9   diode9     VSS  1f
Cw_diode10  diode10    VSS  1f
Cw_diode11  diode11    VSS  1f
Cw_diode12  diode12    VSS  1f
Cw_diode13  diode13    VSS  1f
Cw_diode14  diode14    VSS  1f
Cw_sense1a   sense1a    VSS  1f
Cw_sense1b   sense1b    VSS  1f
Cw_sense2a   sense2a    VSS  1f
Cw_sense2b   sense2b    VSS  1f
Cw_sense3a   sense3a    VSS  1f
Cw_sense3b   sense3b    VSS  1f
Cw_sense4a   sense4a    VSS  1f
Cw_sense4b   sense4b    VSS  1f
Cw_sense5a   sense5a    VSS  1f
Cw_sense5b   sense5b    VSS  1f
Cw_sense6a   sense6a    VSS  1f
Cw_sense6b   sense6b    VSS  1f
Cw_sense7a   sense7a    VSS  1f
Cw_sense7b   sense7b    VSS  1f
Cw_sense8a   sense8a    VSS  1f
Cw_sense8b   sense8b    VSS  1f
Cw_limited  limited    VSS  3f
* taps and mux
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

.ends pass
