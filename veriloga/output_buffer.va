// Output buffer model

`include "constants.vams"
`include "disciplines.vams"

module output_buffer(VCC, VSS, INP, INN, RFOUT, VBO, IBIAS);
    inout VCC, VSS, INP, INN, RFOUT, VBO, IBIAS;
    electrical VCC, VSS, INP, INN, RFOUT, VBO, IBIAS;
    electrical drive;

    // near-end terminations of the collector lines
    parameter real r_term = 48.0 from (0:inf);
    parameter real c_in = 0.0 from [0:inf);

    // differential to single-ended gain, compression and delay
    parameter real gain = 1.0;
    parameter real v_sat = 1.0 from (0:inf);
    parameter real tau_gain = 0.0 from [0:inf);

    // Thevenin source at RFOUT
    parameter real v_out = 0.9;
    parameter real r_out = 50.0 from (0:inf);
    parameter real c_out = 0.0 from [0:inf);

    parameter real r_bias = 8e3 from (0:inf);

    analog begin
        // terminate both inputs to VCC
        I(VCC, INP) <+ V(VCC, INP) / r_term;
        I(VCC, INN) <+ V(VCC, INN) / r_term;
        I(INP, VSS) <+ ddt(c_in * V(INP, VSS));
        I(INN, VSS) <+ ddt(c_in * V(INN, VSS));

        // amplify and compress the difference, then delay it
        I(drive) <+ V(drive) - gain * v_sat * tanh(V(INP, INN) / v_sat);
        I(drive) <+ ddt(tau_gain * V(drive));

        // drive RFOUT through the output resistance
        I(RFOUT, VSS) <+ (V(RFOUT, VSS) - v_out - V(drive)) / r_out;
        I(RFOUT, VSS) <+ ddt(c_out * V(RFOUT, VSS));

        // mirror diode
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
    end
endmodule
