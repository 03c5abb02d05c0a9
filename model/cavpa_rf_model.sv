// Output power of the driver and power stage against drive and bias code.

`timescale 1ns / 1ps

module cavpa_rf_model (
    input  logic [4:0] code,
    input  real        drive_dbm,      // available from 50 ohm
    output real        pout_dbm,       // into the 50 ohm load
    output real        rfout_v,        // amplitude at RFOUT
    output logic       beyond_table    // drive or code clamped to the table's edge
);

    import cavpa_model_pkg::*;

    localparam real EDGE_DB = 1.0e-6;

    // OUTPUT AT A TABULATED CODE
    // Linear in dB between drive levels and held at the end levels.
    function automatic real row_dbm(input int row, input real drive);
        int levels = drive_levels_dbm.size();
        int base = row * levels;
        real fraction;
        if (drive <= drive_levels_dbm[0])
            return table_pout_dbm[base];
        for (int i = 1; i < levels; i++)
            if (drive <= drive_levels_dbm[i]) begin
                fraction = (drive - drive_levels_dbm[i - 1]) / (drive_levels_dbm[i] - drive_levels_dbm[i - 1]);
                return table_pout_dbm[base + i - 1]
                       + fraction * (table_pout_dbm[base + i] - table_pout_dbm[base + i - 1]);
            end
        return table_pout_dbm[base + levels - 1];
    endfunction

    // OUTPUT AT ANY CODE
    // Between the tabulated neighbours the dB weight follows VG_DRV, whose law
    // carries most of the gain control.
    function automatic real output_dbm(input int n, input real drive);
        int last = table_codes.size() - 1;
        int upper = 1;
        real below;
        real above;
        real weight;
        if (n <= table_codes[0])
            return row_dbm(0, drive);
        if (n >= table_codes[last])
            return row_dbm(last, drive);
        while (table_codes[upper] < n)
            upper++;
        below = row_dbm(upper - 1, drive);
        above = row_dbm(upper, drive);
        weight = (vg_drv_v[n] - vg_drv_v[table_codes[upper - 1]])
                 / (vg_drv_v[table_codes[upper]] - vg_drv_v[table_codes[upper - 1]]);
        return below + weight * (above - below);
    endfunction

    function automatic bit outside_table(input int n, input real drive);
        return drive < drive_levels_dbm[0] - EDGE_DB
               || drive > drive_levels_dbm[drive_levels_dbm.size() - 1] + EDGE_DB
               || n < table_codes[0] || n > table_codes[table_codes.size() - 1];
    endfunction

    function automatic real amplitude_v(input real power_dbm);
        return $sqrt(2.0 * LOAD_OHM * 10.0 ** ((power_dbm - 30.0) / 10.0));
    endfunction

    // EVALUATION
    // An unknown code leaves the output where it was: the SAR holds a known
    // code from the first reset edge on.
    always @(code or drive_dbm or revision) begin
        if (revision > 0 && !$isunknown(code)) begin
            pout_dbm = output_dbm(code, drive_dbm);
            rfout_v = amplitude_v(pout_dbm);
            beyond_table = outside_table(code, drive_dbm);
        end
    end

endmodule
