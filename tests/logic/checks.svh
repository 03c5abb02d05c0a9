// UNKNOWN OUTPUT WATCH
always @(code or done or posedge clk or negedge clk) begin
    if ($realtime > 0 && ^{done, code} === 1'bx) begin
        unknowns++;
        $display("FAIL unknown output at %0.3f ns: code=%b done=%b", $realtime, code, done);
    end
end

task automatic check(input bit condition, input string what);
    if (condition) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL %s (code=%b done=%b at %0.3f ns)", what, code, done, $realtime);
    end
endtask
