// Real-number model of the cavpa analog path around the calibration logic.

`timescale 1ns / 1ps

module cavpa_model (
    input  real        drive_dbm,      // available at RFIN from 50 ohm
    input  logic       CLK,
    input  logic       RSTN,
    output logic [4:0] CODE,
    output logic       DONE,
    output real        pout_dbm,
    output logic       beyond_table
);

    import cavpa_model_pkg::*;

    real  rfout_v;
    real  detm_v;
    real  detr_v;
    logic cmp;

    // PARAMETERS
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: give +params=PATH");
        read_parameters(path);
    end

    // ANALOG PATH
    cavpa_rf_model rf (
        .code         (CODE),
        .drive_dbm    (drive_dbm),
        .pout_dbm     (pout_dbm),
        .rfout_v      (rfout_v),
        .beyond_table (beyond_table)
    );

    cavpa_det_model det (
        .rfout_v (rfout_v),
        .detm_v  (detm_v),
        .detr_v  (detr_v)
    );

    cavpa_cmp_model comparator (
        .inp (detm_v),
        .inn (detr_v),
        .clk (CLK),
        .out (cmp)
    );

    // CALIBRATION LOGIC
    cavpa_sar sar (
        .CLK  (CLK),
        .RSTN (RSTN),
        .CMP  (cmp),
        .CODE (CODE),
        .DONE (DONE)
    );

endmodule
