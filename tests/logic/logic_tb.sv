`timescale 1ns / 1ps

module logic_tb;

    import cavpa_model_pkg::*;

    localparam realtime PERIOD = 50.0;
    localparam realtime FIRST_EDGE = 20.0;    // rising edges at 20 ns + k * 50 ns, as in pa_cal
    localparam int DONE_EDGE = 12;            // rising edges from the release to DONE
    localparam int TIMEOUT_CLOCKS = 16;
    localparam int HOLD_CLOCKS = 6;
    localparam real MARGIN_MIN_V = 10.0e-6;   // well above the 2 uV that the 5 ns pole leaves of a trial step
    localparam real OFFSET_V = 3.0e-3;
    localparam int CORNER_COUNT = 4;
    localparam int PHASE_COUNT = 15;

    string corners [CORNER_COUNT] = '{"tt", "ss_hot", "ss_cold", "ff_cold"};

    // Release and assertion times from a rising edge, in ns
    realtime phases [PHASE_COUNT] = '{-25.0, -12.5, -5.0, -2.0, -0.5, -0.01, -0.001, 0.0,
                                      0.001, 0.01, 0.5, 2.0, 5.0, 12.5, 24.9};

    logic       clk = 1'b0;
    logic       rstn;
    logic [4:0] code;
    logic       done;
    real        drive_dbm;
    real        pout_dbm;
    logic       beyond_table;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    cavpa_model dut (
        .drive_dbm    (drive_dbm),
        .CLK          (clk),
        .RSTN         (rstn),
        .CODE         (code),
        .DONE         (done),
        .pout_dbm     (pout_dbm),
        .beyond_table (beyond_table)
    );

    `include "checks.svh"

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

    realtime done_time;

    always @(posedge done)
        done_time = $realtime;

    // PLANT AS THE BENCH SEES IT
    // The output at every code is read from the model's law once per corner. The
    // code to expect is then found by a plain scan against the comparator's flip
    // point, without the SAR.
    real output_dbm [32];

    function automatic real amplitude_v(input real power_dbm);
        return $sqrt(2.0 * LOAD_OHM * 10.0 ** ((power_dbm - 30.0) / 10.0));
    endfunction

    // Drop of DETM below its offset at an output power
    function automatic real main_drop_v(input real power_dbm);
        return det_main_gain_v_per_v2 * (det_main_tap * amplitude_v(power_dbm)) ** 2;
    endfunction

    // Drop of DETM at which the comparator flips
    function automatic real flip_drop_v();
        real detr_v;
        detr_v = det_replica_offset_v
                 - det_replica_gain_v_per_v2 * (det_replica_tap * ref_pin_ratio * ref_source_v) ** 2;
        return cmp_offset_v + det_main_offset_v - detr_v;
    endfunction

    // CMP is high above the flip point and clears the trial bit, so the search
    // ends on the last code at or below it, and on code 0 if there is none.
    function automatic int expected_code();
        int result = 0;
        for (int n = 0; n < 32; n++)
            if (main_drop_v(output_dbm[n]) <= flip_drop_v())
                result = n;
        return result;
    endfunction

    function automatic real flip_margin_v();
        real margin = 1.0e9;
        real distance;
        for (int n = 0; n < 32; n++) begin
            distance = main_drop_v(output_dbm[n]) - flip_drop_v();
            if (distance < 0.0)
                distance = -distance;
            if (distance < margin)
                margin = distance;
        end
        return margin;
    endfunction

    // Midway in dB between code n and the next
    function automatic real mid_step_dbm(input int n);
        return (output_dbm[n] + output_dbm[n + 1]) / 2.0;
    endfunction

    real nominal_ref_source_v;
    real nominal_cmp_offset_v;

    task automatic load_corner(input string path);
        bit monotonic = 1;
        read_parameters(path);
        drive_dbm = cal_drive_dbm;
        nominal_ref_source_v = ref_source_v;
        nominal_cmp_offset_v = cmp_offset_v;
        for (int n = 0; n < 32; n++)
            output_dbm[n] = dut.rf.output_dbm(n, cal_drive_dbm);
        for (int n = 1; n < 32; n++)
            if (output_dbm[n] <= output_dbm[n - 1])
                monotonic = 0;
        check(monotonic, {corner, ": output rises with code"});
        $display("%s: %0.2f dBm at code 0, %0.2f dBm at code 31", corner, output_dbm[0], output_dbm[31]);
    endtask

    task automatic restore_nominal();
        ref_source_v = nominal_ref_source_v;
        cmp_offset_v = nominal_cmp_offset_v;
        parameters_changed();
    endtask

    // Sets the reference tone so that the comparator flips at an output power.
    task automatic place_balance(input real target_dbm);
        real replica_drop_v;
        replica_drop_v = main_drop_v(target_dbm) - cmp_offset_v - det_main_offset_v + det_replica_offset_v;
        if (replica_drop_v > 0.0)
            ref_source_v = $sqrt(replica_drop_v / det_replica_gain_v_per_v2) / (det_replica_tap * ref_pin_ratio);
        else
            ref_source_v = 0.0;
        parameters_changed();
    endtask

    // TIMING
    function automatic real edge_index(input realtime when);
        return (when - FIRST_EDGE) / PERIOD;
    endfunction

    // Rising edges after one time up to and including another
    function automatic int edges_between(input realtime start, input realtime stop);
        return $rtoi($floor(edge_index(stop) + 1.0e-9)) - $rtoi($floor(edge_index(start) + 1.0e-9));
    endfunction

    function automatic bit on_edge(input realtime when);
        real index = edge_index(when);
        return index - $floor(index + 0.5) < 1.0e-9 && $floor(index + 0.5) - index < 1.0e-9;
    endfunction

    // Waits until the given offset from a rising edge, at least a little ahead.
    task automatic wait_phase(input realtime offset);
        realtime target;
        target = FIRST_EDGE + PERIOD * ($floor(edge_index($realtime)) + 1.0) + offset;
        while (target <= $realtime + 1.0)
            target += PERIOD;
        #(target - $realtime);
    endtask

    // SEARCH
    realtime release_time;

    task automatic hold_reset(input string label);
        rstn = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check(code === 5'b10000 && done === 1'b0, {label, ": reset state"});
    endtask

    task automatic release_reset(input realtime phase);
        wait_phase(phase);
        done_time = -1.0;
        rstn = 1'b1;
        release_time = $realtime;
    endtask

    // Waits for DONE, then checks the landing code, DONE's edge and the hold.
    task automatic finish_search(input int expected, input string label);
        int clocks = 0;
        int edges;
        logic [4:0] landed;
        bit timely;

        while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        landed = code;
        edges = done_time > 0.0 ? edges_between(release_time, done_time) : -1;

        // A release on the edge itself may count that edge or not.
        if (on_edge(release_time))
            timely = edges == DONE_EDGE || edges == DONE_EDGE - 1;
        else
            timely = edges == DONE_EDGE;

        $display("%s: expected %0d, landed %0d, DONE on edge %0d after the release at %0.3f ns, margin %0.1f uV",
                 label, expected, landed, edges, release_time, flip_margin_v() * 1.0e6);
        check(done === 1'b1, {label, ": DONE rises"});
        check(landed === expected[4:0], {label, ": landing code"});
        check(timely, {label, ": DONE on the twelfth edge after the release"});

        // The comparator flips on every strobe while the code must hold.
        for (int i = 0; i < HOLD_CLOCKS; i++) begin
            ref_source_v = i % 2 ? 0.0 : 1.0;
            parameters_changed();
            @(posedge clk);
            #1;
            check(code === landed && done === 1'b1, {label, ": code holds after DONE"});
        end
        restore_nominal();
    endtask

    // A whole search with the balance and offset as they are set
    task automatic search(input realtime phase, input string label);
        int expected = expected_code();
        check(flip_margin_v() > MARGIN_MIN_V, {label, ": flip point clear of every code"});
        hold_reset(label);
        release_reset(phase);
        finish_search(expected, label);
    endtask

    // The same, with the reset asserted again during the search
    task automatic interrupted_search(input int clocks, input realtime assert_phase, input realtime release_phase,
                                      input string label);
        int expected = expected_code();
        check(flip_margin_v() > MARGIN_MIN_V, {label, ": flip point clear of every code"});
        hold_reset(label);
        release_reset(-25.0);
        repeat (clocks - 1) @(posedge clk);
        wait_phase(assert_phase);
        rstn = 1'b0;
        #0.001;
        check(code === 5'b10000 && done === 1'b0, {label, ": asynchronous reset"});
        repeat (2) @(posedge clk);
        release_reset(release_phase);
        finish_search(expected, label);
    endtask

    // CASES
    string label;
    string path;
    string cases_folder;
    real base_offset_v;
    int natural_code;
    int start_code;

    initial begin
        rstn = 1'b0;
        if (!$value$plusargs("cases=%s", cases_folder))
            cases_folder = "tests/cases";
        wait (revision > 0);

        for (int c = 0; c < CORNER_COUNT; c++) begin
            path = {cases_folder, "/model_", corners[c], ".par"};
            load_corner(path);

            // Balance of the file, released as in pa_cal for the first corner
            natural_code = expected_code();
            start_code = natural_code < 4 ? 4 : natural_code > 26 ? 26 : natural_code;
            $sformat(label, "%s at its own balance", corner);
            if (c == 0) begin
                check(flip_margin_v() > MARGIN_MIN_V, {label, ": flip point clear of every code"});
                #(495.0 - $realtime);
                done_time = -1.0;
                rstn = 1'b1;
                release_time = $realtime;
                finish_search(natural_code, label);
            end else begin
                search(-25.0, label);
            end

            // Balance midway between each pair of codes
            for (int n = 0; n < 31; n++) begin
                place_balance(mid_step_dbm(n));
                $sformat(label, "%s mid-step above code %0d", corner, n);
                check(expected_code() == n, {label, ": scan agrees"});
                search(phases[n % PHASE_COUNT], label);
            end

            // Balance beyond the range
            place_balance(output_dbm[0] - 0.5);
            search(-25.0, {corner, " 0.5 dB below code 0"});
            place_balance(output_dbm[0] - 20.0);
            search(-12.5, {corner, " 20 dB below code 0"});
            ref_source_v = 0.0;
            parameters_changed();
            search(12.5, {corner, " with no reference tone"});
            place_balance(output_dbm[31] + 0.5);
            search(-25.0, {corner, " 0.5 dB above code 31"});
            place_balance(output_dbm[31] + 20.0);
            search(5.0, {corner, " 20 dB above code 31"});

            // Comparator offsets of 3 mV either way
            cmp_offset_v = nominal_cmp_offset_v + OFFSET_V;
            parameters_changed();
            search(-25.0, {corner, " at its own balance, offset +3 mV"});
            cmp_offset_v = nominal_cmp_offset_v - OFFSET_V;
            parameters_changed();
            search(-25.0, {corner, " at its own balance, offset -3 mV"});
            for (int sign = -1; sign <= 1; sign += 2) begin
                place_balance(mid_step_dbm(start_code));
                cmp_offset_v = nominal_cmp_offset_v + sign * OFFSET_V;
                parameters_changed();
                $sformat(label, "%s mid-step above code %0d, offset %+0.0f mV", corner, start_code, sign * 3.0);
                search(-25.0, label);
            end

            // Offsets that move the balance by whole steps from mid-step
            for (int steps = -4; steps <= 4; steps++) begin
                if (steps == 0)
                    continue;
                place_balance(mid_step_dbm(start_code));
                base_offset_v = cmp_offset_v;
                cmp_offset_v = base_offset_v + main_drop_v(mid_step_dbm(start_code + steps))
                               - main_drop_v(mid_step_dbm(start_code));
                parameters_changed();
                $sformat(label, "%s mid-step above code %0d, offset %+0.2f mV for %+0d steps",
                         corner, start_code, (cmp_offset_v - base_offset_v) * 1.0e3, steps);
                check(expected_code() == start_code + steps, {label, ": scan agrees"});
                search(-25.0, label);
            end
            restore_nominal();
        end

        // RELEASE AT SEVERAL PHASES
        load_corner({cases_folder, "/model_tt.par"});
        natural_code = expected_code();
        start_code = natural_code < 4 ? 4 : natural_code > 26 ? 26 : natural_code;
        for (int i = 0; i < PHASE_COUNT; i++) begin
            place_balance(mid_step_dbm(start_code));
            $sformat(label, "release %+0.3f ns from a rising edge", phases[i]);
            search(phases[i], label);
        end

        // RESET DURING THE SEARCH AND AFTER DONE
        for (int clocks = 1; clocks <= 13; clocks++)
            for (int i = 0; i < PHASE_COUNT; i += 3) begin
                place_balance(mid_step_dbm(start_code - 2 + clocks % 5));
                $sformat(label, "reset %0d clocks into the search at %+0.3f ns, released at %+0.3f ns",
                         clocks, phases[i], phases[PHASE_COUNT - 1 - i]);
                interrupted_search(clocks, phases[i], phases[PHASE_COUNT - 1 - i], label);
            end

        check(unknowns == 0, "no unknown output");
        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
