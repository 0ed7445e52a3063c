// iref_macro: DC model of the trimmed current sink, parameters fitted per corner from its blocks
`include "constants.vams"
`include "disciplines.vams"

module iref_macro(VDD, VSS, IOUT, EN, TC3, TC2, TC1, TC0, MAG5, MAG4, MAG3, MAG2, MAG1, MAG0);
    inout VDD, VSS, IOUT;
    input EN, TC3, TC2, TC1, TC0, MAG5, MAG4, MAG3, MAG2, MAG1, MAG0;
    electrical VDD, VSS, IOUT, EN, TC3, TC2, TC1, TC0, MAG5, MAG4, MAG3, MAG2, MAG1, MAG0;

    parameter real tnom = 27;

    // peaking resistor, all segments, and the tap that drives M2
    parameter real r0 = 42e3 from (0:inf);
    parameter real tc1 = 4.8e-4;
    parameter real tc2 = 1.2e-6;
    parameter integer segments = 8 from [1:inf);
    parameter integer tap = 6 from [1:segments];

    // loop pair
    parameter real m1_units = 160 from (0:inf);
    parameter real m1_w = 1.2 from (0:inf);
    parameter real m1_l = 8 from (0:inf);
    parameter real m2_units = 5 from (0:inf);
    parameter real m2_w = 10 from (0:inf);
    parameter real m2_l = 2 from (0:inf);
    parameter real dv12 = 36e-3;
    parameter real dv12_t1 = 25e-6;
    parameter real dv12_t2 = 0;
    parameter real dv12_t3 = 0;
    parameter real dv12_v = 0;
    parameter real n = 1.4 from (0:inf);
    parameter real n_t1 = 0;
    parameter real n_t2 = 0;

    // PMOS mirror outputs, in M2 currents
    parameter real mirror = 4 from (0:inf);
    parameter real replica = 1 from [0:inf);
    parameter real minuend = 4 from (0:inf);
    parameter real mirror_v = 0;
    parameter real minuend_v = 0;
    parameter real vdd_ref = 3.3;

    // subtrahend, fixed group and TC legs
    parameter real sub_units = 260 from [0:inf);
    parameter real sub_w = 1.2 from (0:inf);
    parameter real sub_l = 4 from (0:inf);
    parameter real dv1s = 0;
    parameter real dv1s_t1 = 0;
    parameter real dv1s_t2 = 0;
    parameter real tc_w0 = 5;
    parameter real tc_w1 = 10;
    parameter real tc_w2 = 20;
    parameter real tc_w3 = 40;

    // M7 and the magnitude DAC, in units
    parameter real m7_units = 15 from (0:inf);
    parameter real dac_base = 58 from [0:inf);
    parameter real mag_w0 = 1;
    parameter real mag_w1 = 2;
    parameter real mag_w2 = 4;
    parameter real mag_w3 = 8;
    parameter real mag_w4 = 16;
    parameter real mag_w5 = 32;

    // output cascodes
    parameter real vout_ref = 1.5;
    parameter real va_out = 1e4 from (0:inf);
    parameter real vsat_out = 0.1 from (0:inf);

    // supply
    parameter real vdd_on = 2.0;
    parameter real vdd_edge = 0.1 from (0:inf);
    parameter real idd_units = 15 from [0:inf);
    parameter real r_bias = 2e6 from (0:inf);

    // trim pins and EN, read against half the supply
    parameter real pin_edge = 0.05 from (0:inf);

    // leakage with EN low
    parameter real i_standby = 0 from [0:inf);
    parameter real i_standby_out = 0 from [0:inf);

    real ut, dt, supply, on, enabled, r, tap_share, mirror_now, minuend_now, slope;
    real density, gate_difference, i2, i_r, j1, js, offset;
    real tc_units, mag_units, i_sub, i_min, i_diff, i_sum, vout, i_out;

    analog function real high;
        input level, half, width;
        real level, half, width;
        high = 0.5 * (1 + tanh((level - half) / width));
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;
        dt = $temperature - (tnom + `P_CELSIUS0);
        supply = V(VDD, VSS);
        on = 0.5 * (1 + tanh((supply - vdd_on) / vdd_edge));
        enabled = high(V(EN, VSS), supply / 2, pin_edge);

        // loop: k I_R R = dV12 + n UT ln(J1 / J2)
        r = r0 * (1 + tc1 * dt + tc2 * dt * dt);
        tap_share = tap / (1.0 * segments);
        mirror_now = mirror * (1 + mirror_v * (supply - vdd_ref));
        slope = n * (1 + n_t1 * dt + n_t2 * dt * dt);
        density = (mirror_now + replica) * (m2_units * m2_w / m2_l) / (m1_units * m1_w / m1_l);
        gate_difference = dv12 + dv12_t1 * dt + dv12_t2 * dt * dt + dv12_t3 * dt * dt * dt + dv12_v * (supply - vdd_ref)
                          + slope * ut * ln(density);
        i2 = gate_difference / (tap_share * mirror_now * r);
        i_r = mirror_now * i2;

        // subtrahend units sit the whole resistor drop below M1
        j1 = (mirror_now + replica) * i2 / (m1_units * m1_w / m1_l);
        offset = dv1s + dv1s_t1 * dt + dv1s_t2 * dt * dt;
        js = j1 * exp(-(i_r * r - offset) / (slope * ut));
        tc_units = tc_w0 * high(V(TC0, VSS), supply / 2, pin_edge) + tc_w1 * high(V(TC1, VSS), supply / 2, pin_edge)
                 + tc_w2 * high(V(TC2, VSS), supply / 2, pin_edge) + tc_w3 * high(V(TC3, VSS), supply / 2, pin_edge);
        i_sub = (sub_units + tc_units) * (sub_w / sub_l) * js;

        // difference into M7, copied by the DAC
        minuend_now = minuend * (1 + minuend_v * (supply - vdd_ref));
        i_min = minuend_now * i2;
        i_diff = 0.5 * (i_min - i_sub + sqrt((i_min - i_sub) * (i_min - i_sub) + 1e-18));
        mag_units = mag_w0 * high(V(MAG0, VSS), supply / 2, pin_edge) + mag_w1 * high(V(MAG1, VSS), supply / 2, pin_edge)
                  + mag_w2 * high(V(MAG2, VSS), supply / 2, pin_edge) + mag_w3 * high(V(MAG3, VSS), supply / 2, pin_edge)
                  + mag_w4 * high(V(MAG4, VSS), supply / 2, pin_edge) + mag_w5 * high(V(MAG5, VSS), supply / 2, pin_edge);
        i_sum = i_diff * (dac_base + mag_units) / m7_units;

        // output cascodes: Early slope about the reference, triode below the knee
        vout = V(IOUT, VSS);
        i_out = i_sum * (1 + (vout - vout_ref) / va_out) * tanh(vout / vsat_out) / tanh(vout_ref / vsat_out);

        // power-down: the loop, the bias dividers and the output off, leakage left
        I(IOUT, VSS) <+ on * (enabled * i_out + (1 - enabled) * i_standby_out * tanh(vout / vsat_out));
        I(VDD, VSS) <+ on * (enabled * (idd_units * i2 + supply / r_bias) + (1 - enabled) * i_standby);
    end
endmodule
