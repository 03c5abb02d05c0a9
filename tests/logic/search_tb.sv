`timescale 1ns / 1ps

module search_tb;

    localparam realtime PERIOD = 50.0;
    localparam real STEP_DB = 0.3;
    localparam real CODE0_DBM = 8.0;          // plant output at code 0
    localparam realtime SETTLE = 5.0;         // plant response to a code change
    localparam realtime CLOCK_TO_OUT = 2.0;   // comparator decision after the strobe
    localparam int TIMEOUT_CLOCKS = 20;

    logic       clk = 1'b0;
    logic       rstn;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;

    real pout_dbm = CODE0_DBM;
    real balance_dbm;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    cavpa_sar dut (.CLK(clk), .RSTN(rstn), .CMP(cmp), .CODE(code), .DONE(done));

    always #(PERIOD / 2) clk = !clk;

    // PLANT
    always @(code)
        pout_dbm <= #SETTLE CODE0_DBM + STEP_DB * code;

    // Strobes on every rising edge and holds its decision until the next one.
    always @(posedge clk)
        cmp <= #CLOCK_TO_OUT (pout_dbm > balance_dbm);

    `include "checks.svh"

    // Last code whose output lies below the balance, found by a plain scan.
    function automatic int expected_code(input real balance);
        expected_code = 0;
        for (int k = 0; k < 32; k++)
            if (CODE0_DBM + STEP_DB * k < balance)
                expected_code = k;
    endfunction

    task automatic run_search(input real balance, input string label);
        int clocks = 0;
        int expected = expected_code(balance);

        rstn = 1'b0;
        balance_dbm = balance;
        repeat (3) @(posedge clk);
        check(code === 5'b10000 && done === 1'b0, {label, ": reset state"});
        #(PERIOD * 0.3);
        rstn = 1'b1;

        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        $display("%s: balance %0.2f dBm, code %0d, expected %0d, DONE after %0d clocks",
                 label, balance, code, expected, clocks);
        check(done === 1'b1 && clocks == 12, {label, ": DONE on the twelfth clock"});
        check(code == expected, {label, ": final code"});

        repeat (4) @(posedge clk);
        check(code == expected && done === 1'b1, {label, ": code holds"});
    endtask

    initial begin
        string label;

        rstn = 1'b0;
        #0.001;
        check(code === 5'b10000 && done === 1'b0, "reset state at start");

        // Balance half a step above each code
        for (int k = 0; k < 32; k++) begin
            $sformat(label, "mid-step above code %0d", k);
            run_search(CODE0_DBM + STEP_DB * (k + 0.5), label);
        end

        // Balance beyond either end of the range
        run_search(CODE0_DBM - STEP_DB, "below code 0");
        run_search(CODE0_DBM + STEP_DB * 40, "above code 31");

        check(unknowns == 0, "no unknown output");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
