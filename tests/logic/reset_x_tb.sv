`timescale 1ns / 1ps

module reset_x_tb;

    localparam realtime PERIOD = 50.0;
    localparam int PHASE_COUNT = 13;

    // Release and assertion times from a rising edge, in ns
    realtime phases [PHASE_COUNT] = '{-25.0, -12.5, -5.0, -1.0, -0.01, -0.001, 0.0,
                                      0.001, 0.01, 1.0, 5.0, 12.5, 24.0};

    logic       clk = 1'b0;
    logic       rstn;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;

    int  unknowns = 0;
    int  samples = 0;
    bit  watching = 0;
    int  seed = 11;

    cavpa_sar dut (.CLK(clk), .RSTN(rstn), .CMP(cmp), .CODE(code), .DONE(done));

    // CLOCK
    // Rising edges at 20 ns + k * 50 ns, as in pa_cal
    initial begin
        #20.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // COMPARATOR STAND-IN
    // Random levels that change at random times, also close to the clock edges
    initial begin
        forever begin
            #((($random(seed) & 32'h7fff_ffff) % 49999 + 1) * 0.001);
            cmp = $random(seed);
        end
    end

    // UNKNOWN COUNT
    // Each bit of CODE and DONE is read at every edge and again 1 ps after it,
    // when the flops have taken the edge.
    function automatic int unknown_bits(input logic [5:0] value);
        int count = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count = unknown_bits({done, code});
        samples++;
        if (count > 0) begin
            unknowns += count;
            $display("FAIL %0d unknown output bits %s at %0.3f ns: code=%b done=%b",
                     count, when, $realtime, code, done);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        if (watching) begin
            sample("at a clock edge");
            #0.001;
            sample("after a clock edge");
        end
    end

    // Waits for the rising edge after the next one and returns its time.
    task automatic next_edge(output realtime edge_time);
        @(posedge clk);
        edge_time = $realtime + PERIOD;
    endtask

    realtime edge_time;

    initial begin
        // POWER-UP IN RESET
        rstn = 1'b0;
        watching = 1;
        repeat (4) @(posedge clk);

        // RELEASE AT SEVERAL PHASES
        for (int i = 0; i < PHASE_COUNT; i++) begin
            next_edge(edge_time);
            #(edge_time + phases[i] - $realtime);
            rstn = 1'b1;
            repeat (16) @(posedge clk);

            // Assertion and release again during the search
            next_edge(edge_time);
            #(edge_time + 3 * PERIOD + phases[i] - $realtime);
            rstn = 1'b0;
            repeat (2) @(posedge clk);
            next_edge(edge_time);
            #(edge_time + phases[(i + 5) % PHASE_COUNT] - $realtime);
            rstn = 1'b1;
            repeat (5 + i % 4) @(posedge clk);

            // Assertion after DONE
            rstn = 1'b0;
            repeat (16) @(posedge clk);
            rstn = 1'b1;
            repeat (16) @(posedge clk);
            next_edge(edge_time);
            #(edge_time + phases[PHASE_COUNT - 1 - i] - $realtime);
            rstn = 1'b0;
            repeat (2) @(posedge clk);
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
