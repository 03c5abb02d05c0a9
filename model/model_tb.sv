`timescale 1ns / 1ps

module model_tb;

    import cavpa_model_pkg::*;

    localparam realtime PERIOD = 50.0;
    localparam realtime FIRST_EDGE = 20.0;    // rising edges at 20 ns + k * 50 ns, as in pa_cal
    localparam realtime RELEASE = 495.0;
    localparam int TIMEOUT_CLOCKS = 12;       // DONE is due on the twelfth edge after the release

    logic       clk = 1'b0;
    logic       rstn;
    logic [4:0] code;
    logic       done;
    real        drive_dbm;
    real        pout_dbm;
    logic       beyond_table;

    cavpa_model dut (
        .drive_dbm    (drive_dbm),
        .CLK          (clk),
        .RSTN         (rstn),
        .CODE         (code),
        .DONE         (done),
        .pout_dbm     (pout_dbm),
        .beyond_table (beyond_table)
    );

    // CLOCK
    initial begin
        #FIRST_EDGE;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // FORCED CODE
    // A second RF path shares the parameters and holds the code given by
    // +code=N, so the table is read at the transistors' landing code.
    logic [4:0] fixed_code;
    real        fixed_drive_dbm;
    real        fixed_pout_dbm;
    logic       fixed_beyond_table;

    cavpa_rf_model fixed (
        .code         (fixed_code),
        .drive_dbm    (fixed_drive_dbm),
        .pout_dbm     (fixed_pout_dbm),
        .rfout_v      (),
        .beyond_table (fixed_beyond_table)
    );

    // DRIVE SWEEPS
    // One line for each tabulated level (sweep NAME DRIVE OUTPUT), from which
    // the Python post takes P1dB.
    task automatic calibrated_sweep();
        for (int i = 0; i < drive_levels_dbm.size(); i++) begin
            drive_dbm = drive_levels_dbm[i];
            #1;
            $display("sweep calibrated %0.4f %0.4f", drive_dbm, pout_dbm);
        end
    endtask

    task automatic fixed_sweep();
        for (int i = 0; i < drive_levels_dbm.size(); i++) begin
            fixed_drive_dbm = drive_levels_dbm[i];
            #1;
            $display("sweep fixed %0.4f %0.4f", fixed_drive_dbm, fixed_pout_dbm);
        end
    endtask

    int clocks = 0;
    int forced = -1;
    real pout_cal_dbm;

    initial begin
        rstn = 1'b0;
        if ($value$plusargs("code=%d", forced) && (forced < 0 || forced > 31))
            $fatal(1, "+code=%0d lies outside 0 to 31", forced);
        wait (revision > 0);
        drive_dbm = cal_drive_dbm;
        fixed_drive_dbm = cal_drive_dbm;
        fixed_code = forced >= 0 ? forced[4:0] : 5'd0;

        // CALIBRATION
        #(RELEASE - $realtime);
        rstn = 1'b1;
        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        if (done !== 1'b1)
            $fatal(1, "no DONE within %0d clocks of the release", TIMEOUT_CLOCKS);
        if ($isunknown(code))
            $fatal(1, "unknown code after DONE: %b", code);

        // CALIBRATED OUTPUT
        #1;
        pout_cal_dbm = pout_dbm;
        if (beyond_table)
            $display("note: code %0d at %0.2f dBm lies outside the table and was clamped to its edge",
                     code, drive_dbm);
        $display("corner %s: DONE on clock %0d after the release", corner, clocks);
        $display("code = %0d", code);
        $display("pout_cal_dbm = %0.4f", pout_cal_dbm);

        if (forced >= 0) begin
            #1;
            if (fixed_beyond_table)
                $display("note: forced code %0d lies outside the table and was clamped to its edge",
                         fixed_code);
            $display("fixed_code = %0d", fixed_code);
            $display("fixed_pout_cal_dbm = %0.4f", fixed_pout_dbm);
        end
        if (drive_levels_dbm.size() > 1) begin
            calibrated_sweep();
            if (forced >= 0)
                fixed_sweep();
        end
        $finish(0);
    end

endmodule
