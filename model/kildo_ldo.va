// Kildo regulator model

`include "constants.vams"
`include "disciplines.vams"

module kildo_ldo(VIN, VSS, VOUT, VREF, IBIAS, EN);
    inout VIN, VSS, VOUT, VREF, IBIAS, EN;
    electrical VIN, VSS, VOUT, VREF, IBIAS, EN;
    electrical gate, miller, fb, common, sense_rise, sense_dip, boost_rise, boost_dip, pull_up, pull_down;

    // bias pin and standing currents; nbias, vsat and g_disable are not
    // fitted, because no row of the model bench depends on them
    parameter real ibias_nom = 200e-9 from (0:inf);
    parameter real vbias = 0.5;
    parameter real nbias = 1.4 from (0:inf);
    parameter real tail_rest = 0.5e-6 from (0:inf);
    parameter real iq_core = 2.5e-6 from [0:inf);

    // error amplifier
    parameter real mirror_gain = 2 from (0:inf);
    parameter real is_pair = 1e-6 from (0:inf);
    parameter real vt_pair = 0.4;
    parameter real n_pair = 1.3 from (0:inf);
    parameter real c_tail = 1e-12 from [0:inf);
    parameter real tail_at_rest = 0.3 from (0:inf);
    parameter real tail_held = 0.226 from (0:inf);
    parameter real sink_rest = 0.05 from (0:inf);
    parameter real sink_rise = 0.05 from (0:inf);
    parameter real sink_dip = 0.05 from (0:inf);
    parameter real va_up = 20 from (0:inf);
    parameter real va_down = 20 from (0:inf);
    parameter real vsat = 0.1 from (0:inf);
    parameter real up_max = 1 from (0:inf);
    parameter real down_max = 1 from (0:inf);
    parameter real lag_up = 1e-10 from (0:inf);
    parameter real lag_up_power = 0.5 from [0:inf);
    parameter real lag_down = 1e-10 from (0:inf);
    parameter real lag_down_power = 0.5 from [0:inf);
    parameter real c_amp = 0.1e-12 from [0:inf);
    parameter real g_disable = 50e-6 from [0:inf);

    // boosters
    parameter real rise_cap = 25e-6 from [0:inf);
    parameter real rise_on = 0.25;
    parameter real rise_slope = 0.05 from (0:inf);
    parameter real dip_cap = 35e-6 from [0:inf);
    parameter real dip_on = 0.15;
    parameter real dip_slope = 0.04 from (0:inf);
    parameter real tau_rise = 0.6e-6 from (0:inf);
    parameter real tau_dip = 0.6e-6 from (0:inf);
    parameter real charge_rise = 0.5e-6 from (0:inf);
    parameter real charge_dip = 0.3e-6 from (0:inf);
    parameter real fold_floor = 0.01 from (0:inf);
    parameter real c_sense_rise = 1e-12 from (0:inf);
    parameter real c_sense_dip = 2e-12 from (0:inf);

    // gate network
    parameter real cc = 7.75e-12 from (0:inf);
    parameter real rz = 2.5e3 from (0:inf);
    parameter real cgs = 0.8e-12 from [0:inf);
    parameter real cgd = 0.2e-12 from [0:inf);
    parameter real c_out = 0.2e-12 from [0:inf);

    // pass device
    parameter real is_pass = 5e-3 from (0:inf);
    parameter real vth_pass = 0.5;
    parameter real n_pass = 1.3 from (0:inf);
    parameter real lambda_pass = 0.1 from [0:inf);
    parameter real theta_pass = 0.5 from [0:inf);
    parameter real sigma_pass = 0.05;

    // divider and reference pin
    parameter real r_upper = 1e6 from (0:inf);
    parameter real r_lower = 1e6 from (0:inf);
    parameter real c_ff = 1.3e-12 from [0:inf);
    parameter real c_shunt = 1.0e-12 from [0:inf);
    parameter real c_pair = 0.3e-12 from [0:inf);
    parameter real c_ref = 1.5e-12 from [0:inf);

    real ut, vin, en, ib_ratio, common_v, i_ref, i_fb, up, down;
    real x_rise, x_dip, rise_target, dip_target, tau_up, tau_down;
    real vsg, vsd, vsd_fit, vp, qf, qr, ipass;

    analog function real pair;
        input gate, source, is, vt, n, ut;
        real gate, source, is, vt, n, ut, q;
        begin
            q = softplus(((gate - vt) / n - source) / (2 * ut));
            pair = is * q * q;
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt;
        vin = V(VIN, VSS);

        // enable and bias
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vin) / 0.05));
        ib_ratio = limexp((V(IBIAS, VSS) - vbias) / (nbias * ut));
        I(IBIAS, VSS) <+ ibias_nom * ib_ratio;
        I(VIN, VSS) <+ en * iq_core * ib_ratio;

        // high-passed VOUT on each booster's filter
        I(VOUT, sense_rise) <+ ddt(c_sense_rise * V(VOUT, sense_rise));
        I(sense_rise, VSS) <+ V(sense_rise, VSS) * c_sense_rise / tau_rise;
        I(VOUT, sense_dip) <+ ddt(c_sense_dip * V(VOUT, sense_dip));
        I(sense_dip, VSS) <+ V(sense_dip, VSS) * c_sense_dip / tau_dip;

        // exponential law up to each cap, less its resting share, in uA
        x_rise = limexp((V(sense_rise, VSS) - rise_on) / rise_slope);
        x_dip = limexp((-V(sense_dip, VSS) - dip_on) / dip_slope);
        rise_target = 1e6 * rise_cap * ib_ratio * (x_rise / (1 + x_rise) - 1 / (1 + limexp(rise_on / rise_slope)));
        dip_target = 1e6 * dip_cap * ib_ratio * (x_dip / (1 + x_dip) - 1 / (1 + limexp(dip_on / dip_slope)));

        // fold lag, whose time constant falls as the fold current grows
        I(boost_rise, VSS) <+ (V(boost_rise, VSS) - rise_target) * (max(V(boost_rise, VSS), 0) + fold_floor) / charge_rise;
        I(boost_rise, VSS) <+ ddt(V(boost_rise, VSS));
        I(boost_dip, VSS) <+ (V(boost_dip, VSS) - dip_target) * (max(V(boost_dip, VSS), 0) + fold_floor) / charge_dip;
        I(boost_dip, VSS) <+ ddt(V(boost_dip, VSS));

        // tail sinks, each losing current as TAIL nears ground
        common_v = V(common, VSS);
        I(common, VSS) <+ en * tail_rest * ib_ratio * tanh(max(common_v, 0) / sink_rest) / tanh(tail_at_rest / sink_rest);
        I(common, VSS) <+ en * 1e-6 * max(V(boost_rise, VSS), 0) * tanh(max(common_v, 0) / sink_rise) / tanh(tail_held / sink_rise);
        I(common, VSS) <+ en * 1e-6 * max(V(boost_dip, VSS), 0) * tanh(max(common_v, 0) / sink_dip) / tanh(tail_held / sink_dip);
        I(common, VSS) <+ ddt(c_tail * common_v) + 1e-9 * common_v;

        // pair, drawing the tail from the supply through its loads
        i_ref = pair(V(VREF, VSS), common_v, is_pair, vt_pair, n_pair, ut);
        i_fb = pair(V(fb, VSS), common_v, is_pair, vt_pair, n_pair, ut);
        I(VIN, common) <+ i_ref + i_fb;

        // transconductor, tail-limited, each side settling through its mirrors
        up = mirror_gain * i_fb;
        up = up / pow(1 + pow(up / up_max, 4), 0.25) * (1 + V(VIN, gate) / va_up) * tanh(max(V(VIN, gate), 0) / vsat);
        down = mirror_gain * i_ref;
        down = down / pow(1 + pow(down / down_max, 4), 0.25) * (1 + V(gate, VSS) / va_down) * tanh(max(V(gate, VSS), 0) / vsat);
        tau_up = lag_up * pow(1e-6 * max(V(pull_up, VSS), 0) + 0.5 * tail_rest, -lag_up_power);
        tau_down = lag_down * pow(1e-6 * max(V(pull_down, VSS), 0) + 0.5 * tail_rest, -lag_down_power);
        I(pull_up, VSS) <+ (V(pull_up, VSS) - 1e6 * up) / tau_up;
        I(pull_up, VSS) <+ ddt(V(pull_up, VSS));
        I(pull_down, VSS) <+ (V(pull_down, VSS) - 1e6 * down) / tau_down;
        I(pull_down, VSS) <+ ddt(V(pull_down, VSS));
        I(VIN, gate) <+ 1e-6 * (V(pull_up, VSS) - V(pull_down, VSS));
        I(VIN, gate) <+ (1 - en) * g_disable * V(VIN, gate);
        I(gate, VSS) <+ ddt(c_amp * V(gate, VSS));

        // Miller capacitor with its zero resistor
        I(gate, miller) <+ ddt(cc * V(gate, miller));
        I(miller, VOUT) <+ V(miller, VOUT) / rz;

        // pass device, EKV form with velocity saturation and drain-induced barrier lowering
        vsg = V(VIN, gate);
        vsd = V(VIN, VOUT);

        // Hold the fitted drain terms to the fitted range, where away from it a
        // falling VOUT would otherwise find a second, dead operating point.
        vsd_fit = min(max(vsd, 0), 1);
        vp = (vsg - vth_pass + sigma_pass * vsd_fit) / n_pass;
        qf = softplus(vp / (2 * ut));
        qr = softplus((vp - vsd) / (2 * ut));
        ipass = is_pass * (qf * qf - qr * qr) * (1 + lambda_pass * vsd_fit) / (1 + theta_pass * 2 * ut * qf);
        I(VIN, VOUT) <+ ipass;
        I(VIN, gate) <+ ddt(cgs * V(VIN, gate));
        I(gate, VOUT) <+ ddt(cgd * V(gate, VOUT));
        I(VOUT, VSS) <+ ddt(c_out * V(VOUT, VSS));

        // compensated divider
        I(VOUT, fb) <+ V(VOUT, fb) / r_upper + ddt(c_ff * V(VOUT, fb));
        I(fb, VSS) <+ V(fb, VSS) / r_lower + ddt(c_shunt * V(fb, VSS));

        // gate capacitance of the pair, which kicks REF and FB as the tail moves
        I(VREF, common) <+ ddt(c_pair * V(VREF, common));
        I(fb, common) <+ ddt(c_pair * V(fb, common));

        // reference pin
        I(VREF, VSS) <+ ddt(c_ref * V(VREF, VSS));
    end
endmodule
