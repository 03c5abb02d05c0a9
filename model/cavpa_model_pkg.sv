// Parameters of the real-number model, read from the file that the block simulations write.

package cavpa_model_pkg;

    localparam int CODE_COUNT = 32;
    localparam int MAX_TABLE_CODES = 5;
    localparam int KEY_COUNT = 16;
    localparam real LOAD_OHM = 50.0;

    // PARAMETERS
    string corner;
    real   cal_drive_dbm;
    real   drive_levels_dbm [$];
    int    table_codes [$];
    real   table_pout_dbm [$];           // one row per tabulated code, one column per drive level
    real   vg_drv_v [CODE_COUNT];
    real   vg_pa_v [CODE_COUNT];
    real   det_main_tap;
    real   det_main_offset_v;
    real   det_main_gain_v_per_v2;
    real   ref_source_v;
    real   ref_pin_ratio;
    real   det_replica_tap;
    real   det_replica_offset_v;
    real   det_replica_gain_v_per_v2;
    real   cmp_offset_v;

    // The blocks evaluate again whenever this count moves, so a testbench that
    // changes a parameter in place must also call parameters_changed(). The
    // parameters are shared by the package, so a simulation holds one model.
    int revision = 0;

    // READER STATE
    string source_path;
    int    line_number;
    string fields [$];
    int    key_lines [KEY_COUNT];
    string pout_records [$];
    int    pout_record_lines [$];
    int    scanned;

    task automatic parameters_changed();
        revision++;
    endtask

    task automatic fail(input string message);
        if (line_number > 0)
            $fatal(1, "%s:%0d: %s", source_path, line_number, message);
        else
            $fatal(1, "%s: %s", source_path, message);
    endtask

    // FIELDS
    // Icarus reads "\r" as a plain r, so the blank characters are given by value.
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    task automatic split_fields(input string line);
        string word;
        byte character;
        fields.delete();
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (is_blank(character)) begin
                if (word.len() > 0)
                    fields.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0)
            fields.push_back(word);
    endtask

    // A decimal number with optional sign, fraction and exponent, and nothing after it.
    function automatic bit is_number(input string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_integer(input string text);
        if (text.len() == 0)
            return 0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 0;
        return 1;
    endfunction

    task automatic real_field(input int index, output real value);
        if (!is_number(fields[index]))
            fail({"not a number: '", fields[index], "' in ", fields[0]});
        scanned = $sscanf(fields[index], "%f", value);
    endtask

    task automatic integer_field(input int index, output int value);
        if (!is_integer(fields[index]))
            fail({"not a whole number: '", fields[index], "' in ", fields[0]});
        scanned = $sscanf(fields[index], "%d", value);
    endtask

    task automatic expect_fields(input int count);
        if (fields.size() != count + 1)
            fail($sformatf("%s takes %0d values, found %0d", fields[0], count, fields.size() - 1));
    endtask

    // Reads a counted list (KEY N v1 .. vN) and returns N.
    task automatic counted_fields(output int count);
        if (fields.size() < 2)
            fail({fields[0], " has no count"});
        integer_field(1, count);
        if (fields.size() != count + 2)
            fail($sformatf("%s counts %0d values, found %0d", fields[0], count, fields.size() - 2));
    endtask

    task automatic scalar(output real value);
        expect_fields(1);
        real_field(1, value);
    endtask

    // VG_DRV (law 0) or VG_PA (law 1) at every code
    task automatic code_law(input int law);
        int count;
        real value;
        counted_fields(count);
        if (count != CODE_COUNT)
            fail($sformatf("%s must hold %0d codes, not %0d", fields[0], CODE_COUNT, count));
        for (int n = 0; n < CODE_COUNT; n++) begin
            real_field(n + 2, value);
            if (law == 0)
                vg_drv_v[n] = value;
            else
                vg_pa_v[n] = value;
        end
    endtask

    // A corner, or a mismatch sample at a corner (tt_sample_3, ss_hot_sample_12)
    function automatic bit is_corner_name(input string name);
        string corners [4];
        string prefix;
        corners = '{"tt", "ss_hot", "ss_cold", "ff_cold"};
        foreach (corners[n]) begin
            prefix = {corners[n], "_sample_"};
            if (name == corners[n])
                return 1;
            if (name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix)
                return is_integer(name.substr(prefix.len(), name.len() - 1));
        end
        return 0;
    endfunction

    // RECORDS
    function automatic string key_name(input int index);
        case (index)
            0:  return "corner";
            1:  return "cal_drive_dbm";
            2:  return "drive_dbm";
            3:  return "codes";
            4:  return "pout_dbm";
            5:  return "vg_drv_v";
            6:  return "vg_pa_v";
            7:  return "det_main_tap";
            8:  return "det_main_offset_v";
            9:  return "det_main_gain_v_per_v2";
            10: return "ref_source_v";
            11: return "ref_pin_ratio";
            12: return "det_replica_tap";
            13: return "det_replica_offset_v";
            14: return "det_replica_gain_v_per_v2";
            default: return "cmp_offset_v";
        endcase
    endfunction

    // Icarus compares string case items wrongly, so the key is found by a loop.
    function automatic int key_index(input string key);
        for (int i = 0; i < KEY_COUNT; i++)
            if (key == key_name(i))
                return i;
        return -1;
    endfunction

    task automatic drive_axis();
        int count;
        real level;
        counted_fields(count);
        if (count < 1)
            fail("drive_dbm needs at least one level");
        drive_levels_dbm.delete();
        for (int i = 0; i < count; i++) begin
            real_field(i + 2, level);
            if (i > 0 && level <= drive_levels_dbm[i - 1])
                fail("drive levels must ascend");
            drive_levels_dbm.push_back(level);
        end
    endtask

    task automatic code_axis();
        int count;
        int code;
        counted_fields(count);
        if (count < 1 || count > MAX_TABLE_CODES)
            fail($sformatf("codes holds 1 to %0d tabulated codes, not %0d", MAX_TABLE_CODES, count));
        table_codes.delete();
        for (int i = 0; i < count; i++) begin
            integer_field(i + 2, code);
            if (code >= CODE_COUNT)
                fail($sformatf("code %0d is out of range", code));
            if (i > 0 && code <= table_codes[i - 1])
                fail("tabulated codes must ascend");
            table_codes.push_back(code);
        end
    endtask

    task automatic apply_record();
        int index = key_index(fields[0]);
        if (index < 0)
            fail({"unknown key ", fields[0]});
        if (index != 4 && key_lines[index] != 0)
            fail($sformatf("%s given again (first on line %0d)", fields[0], key_lines[index]));
        key_lines[index] = line_number;

        case (index)
            0: begin
                expect_fields(1);
                if (!is_corner_name(fields[1]))
                    fail({"unknown corner ", fields[1]});
                corner = fields[1];
            end
            1:  scalar(cal_drive_dbm);
            2:  drive_axis();
            3:  code_axis();
            4:  ;
            5:  code_law(0);
            6:  code_law(1);
            7:  scalar(det_main_tap);
            8:  scalar(det_main_offset_v);
            9:  scalar(det_main_gain_v_per_v2);
            10: scalar(ref_source_v);
            11: scalar(ref_pin_ratio);
            12: scalar(det_replica_tap);
            13: scalar(det_replica_offset_v);
            14: scalar(det_replica_gain_v_per_v2);
            15: scalar(cmp_offset_v);
        endcase
    endtask

    // OUTPUT TABLE
    // pout_dbm lines can come before the axes, so they are kept and read last.
    task automatic output_table();
        int level_count = drive_levels_dbm.size();
        int row;
        int code;
        real value;
        int row_lines [MAX_TABLE_CODES];

        table_pout_dbm.delete();
        for (int i = 0; i < table_codes.size() * level_count; i++)
            table_pout_dbm.push_back(0.0);
        for (int k = 0; k < MAX_TABLE_CODES; k++)
            row_lines[k] = 0;

        for (int r = 0; r < pout_records.size(); r++) begin
            line_number = pout_record_lines[r];
            split_fields(pout_records[r]);
            if (fields.size() < 2)
                fail("pout_dbm has no code");
            integer_field(1, code);
            row = -1;
            for (int k = 0; k < table_codes.size(); k++)
                if (table_codes[k] == code)
                    row = k;
            if (row < 0)
                fail($sformatf("pout_dbm for code %0d, which codes does not list", code));
            if (row_lines[row] != 0)
                fail($sformatf("pout_dbm for code %0d given again (first on line %0d)", code, row_lines[row]));
            row_lines[row] = line_number;
            if (fields.size() != level_count + 2)
                fail($sformatf("pout_dbm for code %0d holds %0d levels, drive_dbm has %0d",
                               code, fields.size() - 2, level_count));
            for (int i = 0; i < level_count; i++) begin
                real_field(i + 2, value);
                table_pout_dbm[row * level_count + i] = value;
            end
        end

        line_number = 0;
        for (int k = 0; k < table_codes.size(); k++)
            if (row_lines[k] == 0)
                fail($sformatf("no pout_dbm line for tabulated code %0d", table_codes[k]));
    endtask

    // PHYSICAL SENSE
    task automatic check_values();
        line_number = 0;
        for (int k = 1; k < table_codes.size(); k++)
            if (vg_drv_v[table_codes[k]] <= vg_drv_v[table_codes[k - 1]])
                fail($sformatf("vg_drv_v must rise between tabulated codes %0d and %0d",
                               table_codes[k - 1], table_codes[k]));
        if (det_main_tap <= 0.0 || det_replica_tap <= 0.0)
            fail("detector taps must be positive");
        if (det_main_gain_v_per_v2 <= 0.0 || det_replica_gain_v_per_v2 <= 0.0)
            fail("detector gains must be positive");
        if (ref_source_v < 0.0 || ref_pin_ratio <= 0.0)
            fail("reference amplitude and pin ratio must be positive");
    endtask

    // READER
    task automatic read_parameters(input string path);
        int file;
        string line;
        string key;

        source_path = path;
        line_number = 0;
        pout_records.delete();
        pout_record_lines.delete();
        for (int i = 0; i < KEY_COUNT; i++)
            key_lines[i] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            fail("cannot open the parameter file");
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_fields(line);
            if (fields.size() == 0)
                continue;
            key = fields[0];
            if (key[0] == "#")
                continue;
            if (fields[0] == "pout_dbm") begin
                pout_records.push_back(line);
                pout_record_lines.push_back(line_number);
            end
            apply_record();
        end
        $fclose(file);

        line_number = 0;
        for (int i = 0; i < KEY_COUNT; i++)
            if (key_lines[i] == 0)
                fail({"missing key ", key_name(i)});
        output_table();
        check_values();
        parameters_changed();
    endtask

endpackage
