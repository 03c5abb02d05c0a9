// Main and replica square-law detectors behind their taps, with the 50 ohm reference source.

`timescale 1ns / 1ps

module cavpa_det_model (
    input  real rfout_v,    // amplitude at RFOUT
    output real detm_v,
    output real detr_v
);

    import cavpa_model_pkg::*;

    localparam realtime POLE_TAU = 5.0;
    localparam realtime STEP = 0.1;

    real gm_v;               // amplitude at the main detector gate
    real gr_v;               // amplitude at the replica detector gate
    real detm_settled_v;
    real detr_settled_v;
    real decay;

    // SQUARE LAWS
    always @(rfout_v or revision) begin
        gm_v = det_main_tap * rfout_v;
        gr_v = det_replica_tap * ref_pin_ratio * ref_source_v;
        detm_settled_v = det_main_offset_v - det_main_gain_v_per_v2 * gm_v ** 2;
        detr_settled_v = det_replica_offset_v - det_replica_gain_v_per_v2 * gr_v ** 2;
    end

    // OUTPUT POLE
    // Exact first-order step response over each fixed step, so the step size
    // sets only the time resolution.
    initial begin
        decay = $exp(-STEP / POLE_TAU);
        wait (revision > 0);
        #0;
        detm_v = detm_settled_v;
        detr_v = detr_settled_v;
        forever begin
            #STEP;
            detm_v = detm_settled_v + (detm_v - detm_settled_v) * decay;
            detr_v = detr_settled_v + (detr_v - detr_settled_v) * decay;
        end
    end

endmodule
