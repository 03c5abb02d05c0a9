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

    // COMPRESSION
    // OP1dB from the output at each tabulated drive level at the final code.
    task automatic output_compression(output real op1db_dbm);
        int levels = drive_levels_dbm.size();
        real gain_db [$];
        real target_db;
        real fraction;
        real drive_at;

        for (int i = 0; i < levels; i++) begin
            drive_dbm = drive_levels_dbm[i];
            #1;
            gain_db.push_back(pout_dbm - drive_dbm);
        end
        target_db = gain_db[0] - 1.0;

        for (int i = 1; i < levels; i++)
            if (gain_db[i] <= target_db) begin
                fraction = (gain_db[i - 1] - target_db) / (gain_db[i - 1] - gain_db[i]);
                drive_at = drive_levels_dbm[i - 1] + fraction * (drive_levels_dbm[i] - drive_levels_dbm[i - 1]);
                op1db_dbm = drive_at + target_db;
                return;
            end
        $fatal(1, "the gain at code %0d never falls 1 dB below %0.3f dB within the drive table (%0.3f dB at %0.2f dBm)",
               code, gain_db[0], gain_db[levels - 1], drive_levels_dbm[levels - 1]);
    endtask

    int clocks = 0;
    real pout_cal_dbm;
    real op1db_dbm;

    initial begin
        rstn = 1'b0;
        wait (revision > 0);
        drive_dbm = cal_drive_dbm;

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

        if (drive_levels_dbm.size() > 1) begin
            output_compression(op1db_dbm);
            $display("op1db_dbm = %0.4f", op1db_dbm);
        end
        $finish(0);
    end

endmodule
