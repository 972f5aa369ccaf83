// Tap cell model

`include "constants.vams"
`include "disciplines.vams"

module tap_cell(BASE, OUTP, OUTN, VBB, IBIAS, SIGN, MAG3, MAG2, MAG1, MAG0, VDIG, VSS);
    inout BASE, OUTP, OUTN, VBB, IBIAS, SIGN, MAG3, MAG2, MAG1, MAG0, VDIG, VSS;
    electrical BASE, OUTP, OUTN, VBB, IBIAS, SIGN, MAG3, MAG2, MAG1, MAG0, VDIG, VSS;
    electrical drive;

    // transconductance against code (S), sign 0 then sign 1
    parameter real gm_zero_p = 0.0;
    parameter real gm_bit0_p = 0.0;
    parameter real gm_bit1_p = 0.0;
    parameter real gm_bit2_p = 0.0;
    parameter real gm_bit3_p = 0.0;
    parameter real gm_zero_n = 0.0;
    parameter real gm_bit0_n = 0.0;
    parameter real gm_bit1_n = 0.0;
    parameter real gm_bit2_n = 0.0;
    parameter real gm_bit3_n = 0.0;
    parameter real gm_bend = 0.0;

    // compression, transit time and feedthrough
    parameter real v_sat = 0.1 from (0:inf);
    parameter real tau_gm = 0.0 from [0:inf);
    parameter real c_feed = 0.0;

    // ports
    parameter real c_base = 450e-15 from [0:inf);
    parameter real g_base = 0.0;
    parameter real c_out = 450e-15 from [0:inf);
    parameter real g_out = 0.0;
    parameter real v_out = 1.7;
    parameter real c_vbb = 0.0 from [0:inf);

    // bias
    parameter real i_tail = 3e-3;
    parameter real r_bias = 8e3 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    real threshold, sign_level, mag0_level, mag1_level, mag2_level, mag3_level;
    real gm_p, gm_n, gm_linear, gm, v_in, i_signal;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // read the code pins against VDIG/2
        threshold = V(VDIG, VSS) / 2.0;
        sign_level = level(V(SIGN, VSS), threshold, logic_width);
        mag0_level = level(V(MAG0, VSS), threshold, logic_width);
        mag1_level = level(V(MAG1, VSS), threshold, logic_width);
        mag2_level = level(V(MAG2, VSS), threshold, logic_width);
        mag3_level = level(V(MAG3, VSS), threshold, logic_width);

        // sum the bits, then bend
        gm_p = gm_zero_p + gm_bit0_p * mag0_level + gm_bit1_p * mag1_level
            + gm_bit2_p * mag2_level + gm_bit3_p * mag3_level;
        gm_n = gm_zero_n + gm_bit0_n * mag0_level + gm_bit1_n * mag1_level
            + gm_bit2_n * mag2_level + gm_bit3_n * mag3_level;
        gm_linear = (1.0 - sign_level) * gm_p + sign_level * gm_n;
        gm = gm_linear * (1.0 + gm_bend * abs(gm_linear));

        // compress the input, then delay it by the transit time
        v_in = V(BASE, VBB);
        I(drive) <+ V(drive) - v_sat * tanh(v_in / v_sat);
        I(drive) <+ ddt(tau_gm * V(drive));

        // steer the signal current between the collector lines
        i_signal = gm * V(drive);
        I(OUTP, VSS) <+ 0.5 * (i_tail + i_signal);
        I(OUTN, VSS) <+ 0.5 * (i_tail - i_signal);
        I(OUTP, VSS) <+ ddt(0.5 * c_feed * v_in);
        I(OUTN, VSS) <+ ddt(-0.5 * c_feed * v_in);

        // load the ports
        // Write each charge as ddt(c * V) in a contribution of its own. Written as
        // c * ddt(V) beside a conductance, it gave uneven OUTP and OUTN currents in ngspice.
        I(BASE, VSS) <+ g_base * v_in;
        I(BASE, VSS) <+ ddt(c_base * V(BASE, VSS));
        I(OUTP, VSS) <+ g_out * (V(OUTP, VSS) - v_out);
        I(OUTN, VSS) <+ g_out * (V(OUTN, VSS) - v_out);
        I(OUTP, VSS) <+ ddt(c_out * V(OUTP, VSS));
        I(OUTN, VSS) <+ ddt(c_out * V(OUTN, VSS));
        I(VBB, VSS) <+ ddt(c_vbb * V(VBB, VSS));

        // mirror diode
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
    end
endmodule
