* ------------------------------------------------------------------------------
* inputs.spice  PD Schmitt input and TRIM input stages
* ------------------------------------------------------------------------------

.subckt inputs VIN VSS PD TRIM2 TRIM1 TRIM0 PDI PDB trim2_c trim2_t trim1_c trim1_t trim0_c trim0_t

* --- PD Schmitt stage ---------------------------------------------------------
* A six-device Schmitt trigger of starved stacks drives pd_s, a small inverter
* restores pd_s to pd_r, and two full-strength inverters make PDB and PDI. The
* feedback pair is gated by pd_s itself, so pd_s regenerates as soon as it leaves
* its rail. Fed back from PDB instead, pd_s crept for 14 us through the restoring
* inverter's trip point and drew up to 160 uA there.
* pull-down stack and feedback
Xpd_n1a    pd_n1a     PD        VSS        VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ six units, W/L 0.3/60: 0.56 uA at the rising level, 3.3 V, ff 70 C
Xpd_n1b    pd_n1b     PD        pd_n1a     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n1c    pd_n1c     PD        pd_n1b     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n1d    pd_n1d     PD        pd_n1c     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n1e    pd_n1e     PD        pd_n1d     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n1f    pd_nx      PD        pd_n1e     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n2     pd_s       PD        pd_nx      VSS   sg13_hv_nmos w=0.3u l=1u    ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ switch only, the stack below sets the current
Xpd_n3a    pd_n3a     pd_s      VIN        VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ three units, twice the stack's beta: rising level 0.63 to 0.68 VIN
Xpd_n3b    pd_n3b     pd_s      pd_n3a     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_n3c    pd_nx      pd_s      pd_n3b     VSS   sg13_hv_nmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* pull-up stack and feedback
Xpd_p1a    pd_p1a     PD        VIN        VIN   sg13_hv_pmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ two units: hv PMOS k' is a third of the NMOS one, so 0.3/20 carries what 0.3/60 does
Xpd_p1b    pd_px      PD        pd_p1a     VIN   sg13_hv_pmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xpd_p2     pd_s       PD        pd_px      VIN   sg13_hv_pmos w=0.3u l=1u    ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ switch only
Xpd_p3a    pd_p3a     pd_s      VSS        VIN   sg13_hv_pmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ two units, equal to the stack: falling level 0.35 to 0.42 VIN
Xpd_p3b    pd_px      pd_s      pd_p3a     VIN   sg13_hv_pmos w=0.3u l=10u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* flip capacitor
* The MIM gives pd_s a linear capacitance beside the gate charge of the feedback
* stacks. Without it a whole-regulator transient stopped with timestep too small
* at the start of the flip on a slow PD ramp (slow_cold, 1.5 V, 20 us steps), and
* with it that run went through. It slows the 1.5 V edge by 12 to 15 %.
Xpd_cs     pd_s       VSS       cap_cmim w=2.6u l=2.6u   $ 10 fF
* restoring inverter
Xpd_rn     pd_r       pd_s      VSS        VSS   sg13_hv_nmos w=0.3u l=1u    ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ small gate on pd_s, 10 uA into the driver at 1.5 V, ss
Xpd_rp     pd_r       pd_s      VIN        VIN   sg13_hv_pmos w=0.6u l=1u    ad=0.204p as=0.204p pd=1.88u  ps=1.88u
* PDB and PDI drivers
Xpdb_n     PDB        pd_r      VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ 30 uA at 1.5 V, ss: PDB in under 10 ns; L 1u for low off-current at 70 C
Xpdb_p     PDB        pd_r      VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Xpdi_n     PDI        PDB       VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpdi_p     PDI        PDB       VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* --- TRIM stages --------------------------------------------------------------
* Each TRIM stage is a stack of 0.3u/10u units, so a pin held between the rails
* draws under 1 uA at 3.3 V. The second stage is starved too, because a pin held at
* the first stage's trip point leaves its complement line between the rails.
* TRIM2 complement and true
Xt2c_p1    t2c_p1     TRIM2     VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ two units in series, W/L 0.015, trip 0.45 to 0.50 VIN
Xt2c_p2    trim2_c    TRIM2     t2c_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2c_n1    t2c_n1     TRIM2     VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ four units in series, W/L 0.0075, both stages under 0.61 uA at 3.3 V
Xt2c_n2    t2c_n2     TRIM2     t2c_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2c_n3    t2c_n3     TRIM2     t2c_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2c_n4    trim2_c    TRIM2     t2c_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2t_p1    t2t_p1     trim2_c   VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ same as the input stage
Xt2t_p2    trim2_t    trim2_c   t2t_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2t_n1    t2t_n1     trim2_c   VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2t_n2    t2t_n2     trim2_c   t2t_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2t_n3    t2t_n3     trim2_c   t2t_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt2t_n4    trim2_t    trim2_c   t2t_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* TRIM1 complement and true
Xt1c_p1    t1c_p1     TRIM1     VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1c_p2    trim1_c    TRIM1     t1c_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1c_n1    t1c_n1     TRIM1     VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1c_n2    t1c_n2     TRIM1     t1c_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1c_n3    t1c_n3     TRIM1     t1c_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1c_n4    trim1_c    TRIM1     t1c_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_p1    t1t_p1     trim1_c   VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_p2    trim1_t    trim1_c   t1t_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_n1    t1t_n1     trim1_c   VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_n2    t1t_n2     trim1_c   t1t_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_n3    t1t_n3     trim1_c   t1t_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt1t_n4    trim1_t    trim1_c   t1t_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* TRIM0 complement and true
Xt0c_p1    t0c_p1     TRIM0     VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0c_p2    trim0_c    TRIM0     t0c_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0c_n1    t0c_n1     TRIM0     VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0c_n2    t0c_n2     TRIM0     t0c_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0c_n3    t0c_n3     TRIM0     t0c_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0c_n4    trim0_c    TRIM0     t0c_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_p1    t0t_p1     trim0_c   VIN        VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_p2    trim0_t    trim0_c   t0t_p1     VIN   sg13_hv_pmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_n1    t0t_n1     trim0_c   VSS        VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_n2    t0t_n2     trim0_c   t0t_n1     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_n3    t0t_n3     trim0_c   t0t_n2     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xt0t_n4    trim0_t    trim0_c   t0t_n3     VSS   sg13_hv_nmos w=0.3u l=10u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u


* --- Wire loads ---------------------------------------------------------------
* lines to the other blocks
Cw_pdi      PDI        VSS  20f
Cw_pdb      PDB        VSS  20f
Cw_trim2_c  trim2_c    VSS  5f
Cw_trim2_t  trim2_t    VSS  5f
Cw_trim1_c  trim1_c    VSS  5f
Cw_trim1_t  trim1_t    VSS  5f
Cw_trim0_c  trim0_c    VSS  5f
Cw_trim0_t  trim0_t    VSS  5f
* PD Schmitt stage
Cw_pd_s     pd_s       VSS  2f
Cw_pd_r     pd_r       VSS  2f
Cw_pd_nx    pd_nx      VSS  1f
Cw_pd_px    pd_px      VSS  1f
Cw_pd_n1a   pd_n1a     VSS  1f
Cw_pd_n1b   pd_n1b     VSS  1f
Cw_pd_n1c   pd_n1c     VSS  1f
Cw_pd_n1d   pd_n1d     VSS  1f
Cw_pd_n1e   pd_n1e     VSS  1f
Cw_pd_n3a   pd_n3a     VSS  1f
Cw_pd_n3b   pd_n3b     VSS  1f
Cw_pd_p1a   pd_p1a     VSS  1f
Cw_pd_p3a   pd_p3a     VSS  1f
* TRIM stacks
Cw_t2c_p1   t2c_p1     VSS  1f
Cw_t2c_n1   t2c_n1     VSS  1f
Cw_t2c_n2   t2c_n2     VSS  1f
Cw_t2c_n3   t2c_n3     VSS  1f
Cw_t2t_p1   t2t_p1     VSS  1f
Cw_t2t_n1   t2t_n1     VSS  1f
Cw_t2t_n2   t2t_n2     VSS  1f
Cw_t2t_n3   t2t_n3     VSS  1f
Cw_t1c_p1   t1c_p1     VSS  1f
Cw_t1c_n1   t1c_n1     VSS  1f
Cw_t1c_n2   t1c_n2     VSS  1f
Cw_t1c_n3   t1c_n3     VSS  1f
Cw_t1t_p1   t1t_p1     VSS  1f
Cw_t1t_n1   t1t_n1     VSS  1f
Cw_t1t_n2   t1t_n2     VSS  1f
Cw_t1t_n3   t1t_n3     VSS  1f
Cw_t0c_p1   t0c_p1     VSS  1f
Cw_t0c_n1   t0c_n1     VSS  1f
Cw_t0c_n2   t0c_n2     VSS  1f
Cw_t0c_n3   t0c_n3     VSS  1f
Cw_t0t_p1   t0t_p1     VSS  1f
Cw_t0t_n1   t0t_n1     VSS  1f
Cw_t0t_n2   t0t_n2     VSS  1f
Cw_t0t_n3   t0t_n3     VSS  1f

.ends inputs
