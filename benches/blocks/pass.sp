keireg pass block bench

* ------------------------------------------------------------------------------
* pass.sp  current ratios, sense limit, divider taps and power-down
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/bias.spice
.include circuits/pass.spice
.include circuits/inputs.spice

* Pass-to-diode ratio the gate sinks are sized for. The bench measures the ratio
* itself, so a wrong value only moves the load points.
.param k_nominal = 750

* The OTA's common source, where the sense copy delivers its current
.param tail_v = 1.14

* --- Supply -------------------------------------------------------------------
Vsupply   vin_src    0        PWL(0 0 20u {vdd})
Rsupply   vin_src    VIN      10
Cvin      VIN        0        100p
Vpass_in  VIN        vin_pass 0

* --- Power-down and trim ------------------------------------------------------
* PD is asserted at 4100 us. The code steps from 0 to 7 every 350 us from 1300 us,
* then rests at 5.
Vpd       pd_ctl     0        PWL(0 0 4100u 0 4101u 1)
Bpd       pd_src     0        V = v(vin_src)*v(pd_ctl)
Rpd       pd_src     PD       1k
Vt2       t2_ctl     0        PWL(0 0 2700u 0 2701u 1)
Vt1       t1_ctl     0        PWL(0 1 1300u 1 1301u 0 2000u 0 2001u 1 2700u 1 2701u 0 3400u 0 3401u 1
+                             4100u 1 4101u 0)
Vt0       t0_ctl     0        PWL(0 1 1300u 1 1301u 0 1650u 0 1651u 1 2000u 1 2001u 0 2350u 0 2351u 1
+                             2700u 1 2701u 0 3050u 0 3051u 1 3400u 1 3401u 0 3750u 0 3751u 1)
Bt2       t2_src     0        V = v(vin_src)*v(t2_ctl)
Bt1       t1_src     0        V = v(vin_src)*v(t1_ctl)
Bt0       t0_src     0        V = v(vin_src)*v(t0_ctl)
Rt2       t2_src     TRIM2    1k
Rt1       t1_src     TRIM1    1k
Rt0       t0_src     TRIM0    1k

* --- Upstream blocks ----------------------------------------------------------
* ptat and bias make the limit line PL. The inputs block makes PDI, PDB and the
* trim lines. The bias tail runs into its own source at the common source.
Xin       VIN        0        PD    TRIM2 TRIM1 TRIM0 PDI   PDB   TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  inputs
Xptat     VIN        0        PDI   PDB   PG    PC    ptat
Xbias     VIN        0        PDI   PDB   PG    PC    tail_bias  NCAS  PL    bias
Vtail_bias tail_bias 0        {tail_v}
Xmon      monitor    PG       VIN   VIN   sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon      monitor    0        0

* --- Gate sink ----------------------------------------------------------------
* The driver's current: 1 uA of load to 600 us, 20 uA to 1000 us, the whole
* amplifier tail (the bias tail and the sense current, as at wake-up) to 1300 us and
* the divider alone after that. The sink stops in power-down.
Vdrv      drv        0        PWL(0 0 20u 0 40u 1u 600u 1u 601u 20u 1000u 20u 1001u 0 1300u 0 1301u 50n)
Vwake     wake       0        PWL(0 0 1000u 0 1001u 1 1300u 1 1301u 0)
Vsink     GATE       sink     0
Bsink     sink       0        I = (v(drv)/{k_nominal} + v(wake)*(i(Vtail_bias) + i(Vtail)))*max(v(PDB),0)/{vdd}

* --- Output and tail ----------------------------------------------------------
* VOUT is held at 1.2 V, at 0.6 V during wake-up and at 0 V from 4400 us.
Vout      VOUT       0        PWL(0 0 20u 1.2 1000u 1.2 1001u 0.6 1300u 0.6 1301u 1.2 4400u 1.2 4410u 0)
Vtail     TAIL       0        PWL(0 0 20u {tail_v})

* --- Block under test ---------------------------------------------------------
Xpass     vin_pass   VOUT     0     PDB   PL    GATE  TAIL  FB    TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  pass

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
save i(Vout) i(Vtail) i(Vtail_bias) i(Vpass_in) i(Vmon) i(Vsink) v(GATE) v(FB) v(VIN) v(VOUT) v(PDB) v(PDI)
tran 1u 4700u 0 1u uic

* --- Design values ------------------------------------------------------------
* VOUT over VREF at mid code and the tap step, for the ratio error
let gain_nominal = 2.4
let trim_step    = 0.035

* --- Measures -----------------------------------------------------------------
let ip      = -1e30
let out_1   = -1e30
let out_20  = -1e30
let out_w   = -1e30
let out_0   = -1e30
let out_pd  = -1e30
let sink_1  = -1e30
let sink_20 = -1e30
let sink_w  = -1e30
let sink_0  = -1e30
let tail_1  = -1e30
let tail_b  = -1e30
let tail_20 = -1e30
let tail_w  = -1e30
let gate_20 = -1e30
let gate_w  = -1e30
let vin_set = -1e30
let vout_set = -1e30
let vin_pd  = -1e30
let in_pd   = -1e30
let in_pd0  = -1e30
let gate_pd = -1e30
meas tran ip       avg i(Vmon)     from=500u  to=600u  > /dev/null
meas tran out_1    avg i(Vout)     from=500u  to=600u  > /dev/null
meas tran sink_1   avg i(Vsink)    from=500u  to=600u  > /dev/null
meas tran tail_1   avg i(Vtail)    from=500u  to=600u  > /dev/null
meas tran tail_b   avg i(Vtail_bias) from=500u to=600u > /dev/null
meas tran out_20   avg i(Vout)     from=900u  to=1000u > /dev/null
meas tran sink_20  avg i(Vsink)    from=900u  to=1000u > /dev/null
meas tran tail_20  avg i(Vtail)    from=900u  to=1000u > /dev/null
meas tran gate_20  avg v(GATE)     from=900u  to=1000u > /dev/null
meas tran vin_set  avg v(VIN)      from=900u  to=1000u > /dev/null
meas tran vout_set avg v(VOUT)     from=900u  to=1000u > /dev/null
meas tran out_w    avg i(Vout)     from=1200u to=1300u > /dev/null
meas tran sink_w   avg i(Vsink)    from=1200u to=1300u > /dev/null
meas tran tail_w   avg i(Vtail)    from=1200u to=1300u > /dev/null
meas tran gate_w   avg v(GATE)     from=1200u to=1300u > /dev/null
meas tran out_0    avg i(Vout)     from=4000u to=4100u > /dev/null
meas tran sink_0   avg i(Vsink)    from=4000u to=4100u > /dev/null
meas tran out_pd   avg i(Vout)     from=4300u to=4400u > /dev/null
meas tran in_pd    avg i(Vpass_in) from=4300u to=4400u > /dev/null
meas tran gate_pd  avg v(GATE)     from=4300u to=4400u > /dev/null
meas tran vin_pd   avg v(VIN)      from=4300u to=4400u > /dev/null
meas tran in_pd0   avg i(Vpass_in) from=4600u to=4700u > /dev/null

let fb_0 = -1e30
let fb_1 = -1e30
let fb_2 = -1e30
let fb_3 = -1e30
let fb_4 = -1e30
let fb_5 = -1e30
let fb_6 = -1e30
let fb_7 = -1e30
meas tran fb_0 avg v(FB) from=1620u to=1650u > /dev/null
meas tran fb_1 avg v(FB) from=1970u to=2000u > /dev/null
meas tran fb_2 avg v(FB) from=2320u to=2350u > /dev/null
meas tran fb_3 avg v(FB) from=2670u to=2700u > /dev/null
meas tran fb_4 avg v(FB) from=3020u to=3050u > /dev/null
meas tran fb_5 avg v(FB) from=3370u to=3400u > /dev/null
meas tran fb_6 avg v(FB) from=3720u to=3750u > /dev/null
meas tran fb_7 avg v(FB) from=4070u to=4100u > /dev/null

* Rise of the pass current on the 1 to 20 uA sink step, read as one time constant
let rise_low  = out_1 + 0.1*(out_20 - out_1)
let rise_high = out_1 + 0.9*(out_20 - out_1)
let t_low  = -1
let t_high = -1
meas tran t_low  when i(Vout)=$&rise_low  rise=1 from=600u to=1000u > /dev/null
meas tran t_high when i(Vout)=$&rise_high rise=1 from=600u to=1000u > /dev/null

let ok = (ip gt 1e-9)*(out_1 gt -1e29)*(out_20 gt -1e29)*(out_w gt -1e29)*(out_0 gt -1e29)
let ok = ok*(sink_1 gt 0)*(sink_20 gt 0)*(sink_w gt 0)*(sink_0 gt 0)
let ok = ok*(out_pd gt -1e29)*(tail_b gt 0)*(tail_1 gt -1e29)*(tail_20 gt -1e29)*(tail_w gt -1e29)
let ok = ok*(gate_20 gt -1e29)*(gate_w gt -1e29)*(vin_set gt -1e29)*(vout_set gt 1)*(in_pd gt -1e29)
let ok = ok*(in_pd0 gt -1e29)*(gate_pd gt -1e29)*(vin_pd gt -1e29)*(fb_0 gt 0.1)*(fb_1 gt 0.1)*(fb_2 gt 0.1)
let ok = ok*(t_low gt 0)*(t_high gt t_low)*(fb_3 gt 0.1)*(fb_4 gt 0.1)*(fb_5 gt 0.1)*(fb_6 gt 0.1)*(fb_7 gt 0.1)
if ok lt 0.5
  echo "pass bench: a measure failed or the PTAT core stayed off"
  quit 1
end

* The divider current is read in power-down, with the pass device off, and taken
* off each reading. It halves at 0.6 V.
let pass_1  = out_1 - out_pd
let pass_20 = out_20 - out_pd
let pass_w  = out_w - out_pd/2
let pass_0  = out_0 - out_pd

let ip_na        = ip*1e9
let k_noload     = pass_0/sink_0
let k_1ua        = pass_1/sink_1
let k_20ua       = pass_20/sink_20
let k_wake       = pass_w/sink_w
let wake_ua      = pass_w*1e6
let sense_1ua    = pass_1/tail_1
let tail_20ua_ip = tail_20/ip
let limit_ip     = tail_w/ip
let tail_bias_ip = tail_b/ip
let vsg_20ua_v   = vin_set - gate_20
let gate_wake_v  = gate_w
let divider_na   = -out_pd*1e9
let pd_na        = in_pd*1e9
let pd_vout0_na  = in_pd0*1e9
let pd_gate_mv   = (vin_pd - gate_pd)*1e3
let gate_tau_us  = (t_high - t_low)/ln(9)*1e6

let ratio_0 = fb_0/vout_set
let ratio_1 = fb_1/vout_set
let ratio_2 = fb_2/vout_set
let ratio_3 = fb_3/vout_set
let ratio_4 = fb_4/vout_set
let ratio_5 = fb_5/vout_set
let ratio_6 = fb_6/vout_set
let ratio_7 = fb_7/vout_set
let e0 = abs(ratio_0*gain_nominal*(1 + trim_step*(0 - 3.5)) - 1)
let e1 = abs(ratio_1*gain_nominal*(1 + trim_step*(1 - 3.5)) - 1)
let e2 = abs(ratio_2*gain_nominal*(1 + trim_step*(2 - 3.5)) - 1)
let e3 = abs(ratio_3*gain_nominal*(1 + trim_step*(3 - 3.5)) - 1)
let e4 = abs(ratio_4*gain_nominal*(1 + trim_step*(4 - 3.5)) - 1)
let e5 = abs(ratio_5*gain_nominal*(1 + trim_step*(5 - 3.5)) - 1)
let e6 = abs(ratio_6*gain_nominal*(1 + trim_step*(6 - 3.5)) - 1)
let e7 = abs(ratio_7*gain_nominal*(1 + trim_step*(7 - 3.5)) - 1)
let ratio_error_pct = 100*max(max(max(e0, e1), max(e2, e3)), max(max(e4, e5), max(e6, e7)))

print ip_na
print k_noload
print k_1ua
print k_20ua
print k_wake
print wake_ua
print sense_1ua
print tail_20ua_ip
print limit_ip
print tail_bias_ip
print vsg_20ua_v
print gate_wake_v
print divider_na
print pd_na
print pd_vout0_na
print pd_gate_mv
print gate_tau_us
print ratio_0
print ratio_1
print ratio_2
print ratio_3
print ratio_4
print ratio_5
print ratio_6
print ratio_7
print ratio_error_pct
quit 0
.endc

.end
