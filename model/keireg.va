// -----------------------------------------------------------------------------
// keireg.va  behavioural model of the keireg regulator
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module keireg(VIN, VOUT, VSS, PD, TRIM2, TRIM1, TRIM0);
    inout VIN, VOUT, VSS;
    input PD, TRIM2, TRIM1, TRIM0;
    electrical VIN, VOUT, VSS, PD, TRIM2, TRIM1, TRIM0;
    electrical bias, pass;

    // reference, about 1.8 V and 27 C
    parameter real vref27    = 0.5;
    parameter real vref_vin1 = 0.0;
    parameter real vref_vin2 = 0.0;
    parameter real vref_t1   = 0.0;
    parameter real vref_t2   = 0.0;

    // divider tap ratio of each code
    parameter real ratio0 = 0.474834;
    parameter real ratio1 = 0.456621;
    parameter real ratio2 = 0.439754;
    parameter real ratio3 = 0.424088;
    parameter real ratio4 = 0.409500;
    parameter real ratio5 = 0.395883;
    parameter real ratio6 = 0.383142;
    parameter real ratio7 = 0.371195;
    parameter real rdiv   = 24e6;

    // amplifier: FB error at zero output and its supply slope, tanh width 2 n UT
    parameter real step0      = 0.0;
    parameter real step_vin1  = 0.0;
    parameter real step_vin2  = 0.0;
    parameter real vslope     = 0.07 from (0:inf);
    parameter real tail0      = 40e-9 from (0:inf);
    parameter real sense      = 19 from (0:inf);
    parameter real tail_max   = 1.2e-6 from (0:inf);
    parameter real sharpness  = 1.3 from (0:inf);

    // pass device
    parameter real k          = 750 from (0:inf);
    parameter real vsd_k      = 0.6;
    parameter real vearly     = 10 from (0:inf);
    parameter real ron        = 5e3 from (0:inf);
    parameter real qgate      = 1e-14 from (0:inf);

    // supply current and start-up
    parameter real iq0        = 150e-9;
    parameter real ipd        = 1e-10;
    parameter real tau_start  = 50e-6 from (0:inf);
    parameter real tau_stop   = 1e-6 from (0:inf);

    // input pins
    parameter real trip       = 0.5;
    parameter real vlogic     = 0.02 from (0:inf);

    real vin, vout, vsd, tc, dv, vref, beta, fb, width, down, enable;
    real b2, b1, b0, isense, tail, drive, target, ip, tau, ieps;

    analog function real smooth_min;
        input a, c, eps;
        real a, c, eps;
        smooth_min = 0.5 * (a + c - sqrt((a - c) * (a - c) + eps * eps));
    endfunction

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / (2 * width)));
    endfunction

    analog begin
        vin  = V(VIN, VSS);
        vout = V(VOUT, VSS);
        vsd  = vin - vout;
        ieps = 1e-12;

        // pins at input level
        // The switching width scales with VIN, so a pin tied to VIN still reads high
        // while a storage capacitor charges from empty.
        width = vlogic * abs(vin) / 1.8 + 1e-4;
        down  = level(V(PD, VSS), trip * vin, width);
        b2    = level(V(TRIM2, VSS), trip * vin, width);
        b1    = level(V(TRIM1, VSS), trip * vin, width);
        b0    = level(V(TRIM0, VSS), trip * vin, width);

        // trimmed reference over the tap ratio
        tc   = $temperature - `P_CELSIUS0 - 27;
        dv   = vin - 1.8;
        vref = vref27 * (1 + vref_vin1 * dv + vref_vin2 * dv * dv + vref_t1 * tc + vref_t2 * tc * tc);
        beta = (1 - b2) * (1 - b1) * ((1 - b0) * ratio0 + b0 * ratio1)
             + (1 - b2) * b1 * ((1 - b0) * ratio2 + b0 * ratio3)
             + b2 * (1 - b1) * ((1 - b0) * ratio4 + b0 * ratio5)
             + b2 * b1 * ((1 - b0) * ratio6 + b0 * ratio7);
        fb   = beta * vout;

        // bias start after PD release
        // The states carry nanoamps, so that their charge stays well above chgtol.
        enable = V(bias);
        I(bias) <+ 1e-9 * (enable - (1 - down)) / (tau_start * (1 - down) + tau_stop * down);
        I(bias) <+ 1e-9 * ddt(V(bias));

        // amplifier with adaptive tail, into the pass device through K
        // The sense copy is squeezed by its series limit rather than clipped.
        ip     = V(pass) * 1e-6;
        isense = abs(ip) / sense;
        isense = enable * isense / pow(1 + pow(isense / tail_max, sharpness), 1 / sharpness);
        tail   = enable * tail0 + isense;
        drive  = tail * tanh((vref + step0 + step_vin1 * dv + step_vin2 * dv * dv - fb) / vslope);
        drive  = 0.5 * (drive + sqrt(drive * drive + ieps * ieps));
        target = smooth_min((1 - down) * k * drive, vsd / ron, 1e-9);

        // gate pole, speeding up with the current; PD's switch pulls the gate fast
        tau = qgate / (abs(ip) / k + ieps + down * 1e-6);
        I(pass) <+ 1e-9 * (V(pass) - target * 1e6) / tau;
        I(pass) <+ 1e-9 * ddt(V(pass));

        // output: pass current with its channel-length term, divider, own supply current
        I(VIN, VOUT) <+ ip * (1 + (vsd - vsd_k) / vearly);
        I(VOUT, VSS) <+ vout / rdiv;
        I(VIN, VSS)  <+ enable * iq0 + isense + (1 - enable) * ipd;
    end
endmodule
