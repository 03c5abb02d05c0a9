// Clocked comparator between the detectors, with its input-referred offset.

`timescale 1ns / 1ps

module cavpa_cmp_model #(
    parameter realtime CLOCK_TO_OUT = 4.3    // cmp bench at tt, 4.9 ns at ss_cold
) (
    input  real  inp,       // DETM
    input  real  inn,       // DETR
    input  logic clk,
    output logic out        // high when the trial code is too high
);

    import cavpa_model_pkg::*;

    // The latch decides on the rising edge and its SR latch holds OUT until the
    // next decision, so the SAR, clocked on the same edge, reads the previous one.
    always @(posedge clk)
        out <= #CLOCK_TO_OUT (inn - inp > cmp_offset_v);

endmodule
