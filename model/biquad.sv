// -----------------------------------------------------------------------------
// biquad.sv -- state-space low-pass biquad, trapezoidal step
// -----------------------------------------------------------------------------
//
// Tow-Thomas states, as in the circuit: xa is node a (band-pass), xb is node b
// (low-pass, the output).
//
//   dxa/dt = w0 * (gain * vin - xb - xa / q)
//   dxb/dt = w0 * xa
//   vout   = xb
//
// Each step solves the trapezoidal rule
//   (I - A*h) x[n+1] = (I + A*h) x[n] + B*h * (u[n] + u[n+1]),   h = T/2,
// which maps s to (2/T)(z-1)/(z+1): no gain error and a frequency warp of
// (w*T)^2/12, 6e-6 at 14 MHz with T = 100 ps.

`timescale 1ns / 1fs

module biquad #(
    parameter real STEP_NS = 0.1
) (
    input  real vin,
    input  real f0,
    input  real q,
    input  real gain,
    output real vout
);

    localparam real PI = 3.14159265358979323846;

    real xa = 0.0;
    real xb = 0.0;
    real u_last = 0.0;

    // Output is registered, so the next stage sees it one step late: a pure
    // delay of T that leaves every magnitude unchanged.
    initial vout = 0.0;

    always #(STEP_NS) begin : advance
        real h, w0, det, r1, r2, xa_next, xb_next;

        h  = 0.5 * STEP_NS * 1.0e-9;
        w0 = 2.0 * PI * f0;

        // right-hand side
        r1 = xa - h * w0 / q * xa - h * w0 * xb + h * w0 * gain * (u_last + vin);
        r2 = xb + h * w0 * xa;

        // 2x2 solve
        det     = 1.0 + h * w0 / q + h * h * w0 * w0;
        xa_next = (r1 - h * w0 * r2) / det;
        xb_next = ((1.0 + h * w0 / q) * r2 + h * w0 * r1) / det;

        xa     = xa_next;
        xb     = xb_next;
        u_last = vin;
        vout  <= xb_next;
    end

endmodule
