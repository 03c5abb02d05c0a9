`timescale 1ns / 1ps

module reset_phase_tb;

    localparam realtime PERIOD = 50.0;
    localparam int THRESHOLD = 19;            // comparator stand-in trips above this code
    localparam int OFFSET_COUNT = 11;
    localparam int TIMEOUT_CLOCKS = 20;

    // Release offsets from a rising edge, in ns
    realtime offsets [OFFSET_COUNT] = '{-25.0, -12.5, -1.0, -0.005, -0.001, 0.0,
                                        0.001, 0.005, 1.0, 12.5, 24.0};

    logic       clk = 1'b0;
    logic       rstn;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    cavpa_sar dut (.CLK(clk), .RSTN(rstn), .CMP(cmp), .CODE(code), .DONE(done));

    always #(PERIOD / 2) clk = !clk;

    logic scramble = 1'b0;                    // random decisions once DONE is high
    int   seed = 7;

    // CLOCKED COMPARATOR STAND-IN
    always @(posedge clk) begin
        if (scramble)
            cmp <= #2 $random(seed);
        else
            cmp <= #2 (code > THRESHOLD);
    end

    `include "checks.svh"

    // Waits for DONE by counting clocks, and returns its delay from the release.
    task automatic wait_done(input realtime release_time, output realtime latency);
        int clocks = 0;
        latency = -1.0;
        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk or posedge done);
            if (done !== 1'b1)
                clocks++;
        end
        if (done === 1'b1)
            latency = $realtime - release_time;
    endtask

    // Asserts reset midway between edges and checks the outputs at once.
    task automatic assert_reset(input string when);
        @(negedge clk);
        #(PERIOD / 4);
        rstn = 1'b0;
        #0.001;
        check(code === 5'b10000 && done === 1'b0, {"asynchronous reset ", when});
    endtask

    realtime latency;
    realtime latency_min = 1.0e9;
    realtime latency_max = -1.0e9;
    realtime edge_time;
    realtime release_time;
    logic [4:0] final_code;

    initial begin
        rstn = 1'b0;
        #0.001;
        check(code === 5'b10000 && done === 1'b0, "reset state at start");

        for (int i = 0; i < OFFSET_COUNT; i++) begin
            // Reset for three clocks, then release near a rising edge
            rstn = 1'b0;
            repeat (3) @(posedge clk);
            check(code === 5'b10000 && done === 1'b0, "reset state held");
            edge_time = $realtime + 2 * PERIOD;
            release_time = edge_time + offsets[i];
            #(release_time - $realtime);
            rstn = 1'b1;

            wait_done(release_time, latency);
            $display("release at edge %+0.3f ns: code %0d, DONE %0.3f ns after release",
                     offsets[i], code, latency);
            check(latency > 0, "DONE rises");
            check(code == THRESHOLD, "final code");
            if (latency > 0) begin
                if (latency < latency_min) latency_min = latency;
                if (latency > latency_max) latency_max = latency;
                check(latency >= 11 * PERIOD && latency <= 12 * PERIOD, "DONE after 11 to 12 clocks");
            end

            // Code holds after DONE while the comparator toggles
            final_code = code;
            scramble = 1'b1;
            repeat (8) @(posedge clk);
            scramble = 1'b0;
            check(code === final_code && done === 1'b1, "code holds after DONE");
        end

        check(latency_max - latency_min <= PERIOD, "DONE timing spread within one clock");
        $display("DONE latency spread %0.3f ns", latency_max - latency_min);

        // Asynchronous assertion during the search and after DONE
        rstn = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rstn = 1'b1;
        repeat (7) @(posedge clk);
        #1;
        check(code !== 5'b10000 && done === 1'b0, "search under way");
        assert_reset("during search");
        rstn = 1'b1;
        wait_done($realtime, latency);
        assert_reset("after DONE");

        check(unknowns == 0, "no unknown output");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
