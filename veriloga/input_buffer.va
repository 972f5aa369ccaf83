// Input buffer model

`include "constants.vams"
`include "disciplines.vams"

module input_buffer(VCC, VSS, RFIN, LINE, VBIN, IBIAS);
    inout VCC, VSS, RFIN, LINE, VBIN, IBIAS;
    electrical VCC, VSS, RFIN, LINE, VBIN, IBIAS;
    electrical source, drive;

    // input termination to VBIN, AC to ground
    parameter real g_in = 0.02;
    parameter real c_in = 0.0 from [0:inf);

    // follower as a Norton source: transconductance, compression and transit time
    parameter real gm = -0.02;
    parameter real v_sat = 1.0 from (0:inf);
    parameter real tau_gm = 0.0 from [0:inf);

    // source impedance of the follower and its series match, then the coupling capacitor
    parameter real i_source = 6e-3;
    parameter real r_source = 48.0 from (0:inf);
    parameter real c_source = 0.0 from [0:inf);
    parameter real c_couple = 20e-12 from (0:inf);

    parameter real r_bias = 8e3 from (0:inf);

    real v_in;

    analog begin
        // terminate the input
        v_in = V(RFIN, VBIN);
        I(RFIN, VSS) <+ g_in * v_in;
        I(RFIN, VSS) <+ ddt(c_in * V(RFIN, VSS));

        // compress the input, then delay it by the transit time
        I(drive) <+ V(drive) - v_sat * tanh(v_in / v_sat);
        I(drive) <+ ddt(tau_gm * V(drive));

        // Norton source, biased at the emitter level
        I(source, VSS) <+ i_source + gm * V(drive);
        I(VCC, source) <+ V(VCC, source) / r_source;
        I(source, VSS) <+ ddt(c_source * V(source, VSS));
        I(source, LINE) <+ ddt(c_couple * V(source, LINE));

        // mirror diode
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
    end
endmodule
