// -----------------------------------------------------------------------------
// follower.sv -- output followers as one real pole, trapezoidal step
// -----------------------------------------------------------------------------
//
//   dv/dt = wp * (gain * vin - v),   vout = v
//
// The pole is the followers' transconductance against the 2 pF loads, so it
// moves with the trim code (about 40 MHz at code 0 to 130 MHz at code 15).

`timescale 1ns / 1fs

module follower #(
    parameter real STEP_NS = 0.1
) (
    input  real vin,
    input  real f_pole,
    input  real gain,
    output real vout
);

    localparam real PI = 3.14159265358979323846;

    real v = 0.0;
    real u_last = 0.0;

    initial vout = 0.0;

    always #(STEP_NS) begin : advance
        real h, wp;

        h  = 0.5 * STEP_NS * 1.0e-9;
        wp = 2.0 * PI * f_pole;

        v      = ((1.0 - h * wp) * v + h * wp * gain * (u_last + vin)) / (1.0 + h * wp);
        u_last = vin;
        vout  <= v;
    end

endmodule
