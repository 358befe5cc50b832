* ------------------------------------------------------------------------------
* inputs.spice  PD buffer and TRIM input stages
* ------------------------------------------------------------------------------

.subckt inputs VIN VSS PD TRIM2 TRIM1 TRIM0 PDI PDB trim2_c trim2_t trim1_c trim1_t trim0_c trim0_t

* --- PD buffer ----------------------------------------------------------------
Xpdb_n     PDB        PD        VSS        VSS   sg13_hv_nmos w=1u   l=1u    ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ L 1u for low off-current at 70 C
Xpdb_p     PDB        PD        VIN        VIN   sg13_hv_pmos w=2u   l=1u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ trip near VIN/2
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
* stacks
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
