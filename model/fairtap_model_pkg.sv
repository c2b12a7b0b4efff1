// Parameters of the fairtap model, read from a characterisation file, and the loop equations

`timescale 1s / 1fs

package fairtap_model_pkg;

    localparam int GRID_MIN = 6;
    localparam int GRID_MAX = 40;
    localparam int BANDS    = 4;

    // Table kinds
    localparam int LINE_RISE = 0;
    localparam int LINE_FALL = 1;
    localparam int ICP_UP    = 2;
    localparam int ICP_DN    = 3;
    localparam int KINDS     = 4;

    // Every value is in SI units, as in the file
    string corner;
    real   vdd;
    real   vlo;
    real   vguard;
    real   vhi;
    real   vstop;
    int    grid_size;
    real   grid [GRID_MAX];
    real   table_value [KINDS][BANDS][GRID_MAX];
    real   refbuf_rise;
    real   refbuf_fall;
    real   cf;
    real   leak;
    real   park_tau;
    real   bias_tau;
    real   pfd_reset;
    real   pfd_offset;
    real   comb_set;
    real   comb_reset;
    real   clkdiv_delay;
    bit    line_measured [BANDS];
    bit    loaded;

    // Reader
    localparam int NAME_COUNT = 34;

    function automatic string name_of(input int index);
        string names [NAME_COUNT] = '{
            "corner", "vdd", "vlo", "vguard", "vhi", "grid",
            "line_rise_b0", "line_rise_b1", "line_rise_b2", "line_rise_b3",
            "line_fall_b0", "line_fall_b1", "line_fall_b2", "line_fall_b3",
            "vstop", "refbuf_rise", "refbuf_fall",
            "icp_up_b0", "icp_up_b1", "icp_up_b2", "icp_up_b3",
            "icp_dn_b0", "icp_dn_b1", "icp_dn_b2", "icp_dn_b3",
            "cf", "leak", "park_tau", "bias_tau", "pfd_reset", "pfd_offset",
            "comb_set", "comb_reset", "clkdiv_delay"};
        return names[index];
    endfunction

    function automatic int index_of(input string name);
        for (int i = 0; i < NAME_COUNT; i++)
            if (name_of(i) == name)
                return i;
        return -1;
    endfunction

    // Space, tab, line feed and carriage return, by code because Icarus reads "\r" as r
    function automatic bit is_space(input byte character);
        return character == 32 || character == 9 || character == 10 || character == 13;
    endfunction

    // Words of the line being read
    string words [GRID_MAX + 2];

    // Splits a line on white space into at most GRID_MAX + 2 words
    function automatic int split(input string line);
        int count = 0;
        int start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (start >= 0) begin
                    if (count == GRID_MAX + 2)
                        return -1;
                    words[count] = line.substr(start, i - 1);
                    count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
        return count;
    endfunction

    // A word that is one number and nothing more
    task automatic to_real(input string word, output real value, output bit ok);
        string rest;
        ok = $sscanf(word, "%g%s", value, rest) == 1;
    endtask

    function automatic void fail(input string path, input string message);
        $display("model parameters %s: %s", path, message);
        $fatal(1, "model parameters could not be read");
    endfunction

    task automatic load(input string path);
        int    file;
        int    line_number = 0;
        string line;
        int    count;
        real   number;
        bit    ok;
        int    index;
        bit    seen [NAME_COUNT];
        int    value_count [NAME_COUNT];
        real   values [NAME_COUNT][GRID_MAX];
        bit    rise_seen;
        bit    fall_seen;
        int    measured_bands;

        file = $fopen(path, "r");
        if (file == 0)
            fail(path, "cannot open the file");
        for (int i = 0; i < NAME_COUNT; i++)
            seen[i] = 0;

        while ($fgets(line, file) > 0) begin
            line_number++;
            count = split(line);
            if (count < 0)
                fail(path, $sformatf("line %0d holds more than %0d values", line_number, GRID_MAX));
            if (count == 0 || words[0][0] == "#")
                continue;
            index = index_of(words[0]);
            if (index < 0)
                fail(path, $sformatf("line %0d: unknown name '%s'", line_number, words[0]));
            if (seen[index])
                fail(path, $sformatf("line %0d: %s given twice", line_number, words[0]));
            seen[index] = 1;
            value_count[index] = count - 1;

            if (words[0] == "corner") begin
                if (count != 2)
                    fail(path, $sformatf("line %0d: corner takes one word", line_number));
                corner = words[1];
                continue;
            end
            if (count - 1 > GRID_MAX)
                fail(path, $sformatf("line %0d: more than %0d values", line_number, GRID_MAX));
            for (int i = 1; i < count; i++) begin
                to_real(words[i], number, ok);
                if (!ok)
                    fail(path, $sformatf("line %0d: '%s' is not a number", line_number, words[i]));
                values[index][i - 1] = number;
            end
        end
        $fclose(file);

        // A band's line tables may be left out together, where a bench needs only some bands
        measured_bands = 0;
        for (int band = 0; band < BANDS; band++) begin
            rise_seen = seen[index_of($sformatf("line_rise_b%0d", band))];
            fall_seen = seen[index_of($sformatf("line_fall_b%0d", band))];
            if (rise_seen != fall_seen)
                fail(path, $sformatf("band %0d has a line table for one edge only", band));
            line_measured[band] = rise_seen;
            measured_bands += rise_seen;
        end
        if (measured_bands == 0)
            fail(path, "no band has line tables");
        for (int i = 0; i < NAME_COUNT; i++) begin
            string name = name_of(i);
            if (!seen[i] && name.substr(0, 4) != "line_")
                fail(path, $sformatf("%s is missing", name));
        end

        // Counts
        grid_size = value_count[index_of("grid")];
        if (grid_size < GRID_MIN || grid_size > GRID_MAX)
            fail(path, $sformatf("grid has %0d points, expected %0d to %0d", grid_size, GRID_MIN, GRID_MAX));
        for (int i = 0; i < NAME_COUNT; i++) begin
            string name = name_of(i);
            int expected = name == "grid" || name.substr(0, 4) == "line_" || name.substr(0, 3) == "icp_" ?
                           grid_size : 1;
            if (!seen[i])
                continue;
            if (value_count[i] != expected)
                fail(path, $sformatf("%s has %0d values, expected %0d", name, value_count[i], expected));
        end

        // Values
        vdd          = values[index_of("vdd")][0];
        vlo          = values[index_of("vlo")][0];
        vguard       = values[index_of("vguard")][0];
        vhi          = values[index_of("vhi")][0];
        vstop        = values[index_of("vstop")][0];
        refbuf_rise  = values[index_of("refbuf_rise")][0];
        refbuf_fall  = values[index_of("refbuf_fall")][0];
        cf           = values[index_of("cf")][0];
        leak         = values[index_of("leak")][0];
        park_tau     = values[index_of("park_tau")][0];
        bias_tau     = values[index_of("bias_tau")][0];
        pfd_reset    = values[index_of("pfd_reset")][0];
        pfd_offset   = values[index_of("pfd_offset")][0];
        comb_set     = values[index_of("comb_set")][0];
        comb_reset   = values[index_of("comb_reset")][0];
        clkdiv_delay = values[index_of("clkdiv_delay")][0];
        for (int i = 0; i < grid_size; i++) begin
            grid[i] = values[index_of("grid")][i];
            for (int band = 0; band < BANDS; band++) begin
                table_value[LINE_RISE][band][i] = line_measured[band] ?
                    values[index_of($sformatf("line_rise_b%0d", band))][i] : 0;
                table_value[LINE_FALL][band][i] = line_measured[band] ?
                    values[index_of($sformatf("line_fall_b%0d", band))][i] : 0;
                table_value[ICP_UP][band][i]    = values[index_of($sformatf("icp_up_b%0d", band))][i];
                table_value[ICP_DN][band][i]    = values[index_of($sformatf("icp_dn_b%0d", band))][i];
            end
        end

        // Checks that the model needs to run at all
        for (int i = 1; i < grid_size; i++)
            if (grid[i] <= grid[i - 1])
                fail(path, "grid is not ascending");
        if (grid[0] < vstop)
            fail(path, $sformatf("grid starts at %g V, below vstop %g V", grid[0], vstop));
        if (!(vlo < vguard && vguard < vhi && vhi < vdd))
            fail(path, "thresholds are not in the order vlo, vguard, vhi, vdd");
        for (int kind = 0; kind < KINDS; kind++)
            for (int band = 0; band < BANDS; band++)
                for (int i = 0; i < grid_size; i++)
                    if (table_value[kind][band][i] <= 0 && (kind > LINE_FALL || line_measured[band]))
                        fail(path, $sformatf("table %0d of band %0d is not positive at %g V", kind, band, grid[i]));
        if (cf <= 0 || park_tau <= 0 || pfd_reset <= 0 || bias_tau < 0)
            fail(path, "cf, park_tau and pfd_reset must be positive and bias_tau not negative");
        if (refbuf_rise < 0 || refbuf_fall < 0 || comb_set < 0 || comb_reset < 0 || clkdiv_delay < 0)
            fail(path, "a delay is negative");
        loaded = 1;
    endtask

    // Tables
    // Linear in the grid, and held at the end values outside it
    function automatic void require_line(input int band);
        if (!line_measured[band]) begin
            $display("model parameters: band %0d's line was not characterised", band);
            $fatal(1, "the run needs a band that the parameter file leaves out");
        end
    endfunction

    function automatic real lookup(input int kind, input int band, input real v);
        int i;
        real share;
        if (kind <= LINE_FALL)
            require_line(band);
        if (v <= grid[0])
            return table_value[kind][band][0];
        if (v >= grid[grid_size - 1])
            return table_value[kind][band][grid_size - 1];
        i = 1;
        while (grid[i] < v)
            i++;
        share = (v - grid[i - 1]) / (grid[i] - grid[i - 1]);
        return table_value[kind][band][i - 1] + share * (table_value[kind][band][i] - table_value[kind][band][i - 1]);
    endfunction

    function automatic bit line_passes(input real v);
        return v >= vstop;
    endfunction

    // Tap 0 to tap 16 delay of a rising or falling edge
    function automatic real line_delay(input int band, input bit rising, input real v);
        return lookup(rising ? LINE_RISE : LINE_FALL, band, v);
    endfunction

    function automatic real pump_up(input int band, input real v);
        return lookup(ICP_UP, band, v);
    endfunction

    function automatic real pump_down(input int band, input real v);
        return lookup(ICP_DN, band, v);
    endfunction

    // Loop equations
    // The detector compares rising edges, so the gain comes from the rise table. We take
    // a centred difference over 2 mV, which at a grid point averages its two segments.
    // At an end of the table the difference is taken on the inner side alone, because the
    // table holds its end value beyond the grid and a centred step would read half the slope.
    localparam real GAIN_STEP = 2e-3;

    function automatic real line_gain(input int band, input real v);
        real low;
        real high;
        low = v - GAIN_STEP < grid[0] ? grid[0] : v - GAIN_STEP;
        high = v + GAIN_STEP > grid[grid_size - 1] ? grid[grid_size - 1] : v + GAIN_STEP;
        if (high <= low)
            $fatal(1, "line gain at %.4f V: the table spans no step there", v);
        return (line_delay(band, 1, low) - line_delay(band, 1, high)) / (high - low);
    endfunction

    function automatic real pump_current(input int band, input real v);
        return (pump_up(band, v) + pump_down(band, v)) / 2;
    endfunction

    // beta = Kd·Icp/Cf, the share of the phase error that one reference cycle removes
    function automatic real loop_beta(input int band, input real v);
        return line_gain(band, v) * pump_current(band, v) / cf;
    endfunction

    // f_bw = f_ref·ln(1/(1 − beta))/(2π), the corner of the equivalent continuous loop
    function automatic real loop_bandwidth(input real f_ref, input real beta);
        return f_ref * $ln(1 / (1 - beta)) / (2 * 3.14159265358979);
    endfunction

    // Control voltage at which the rise delay of a band equals a target, or -1 if the
    // band's table never reaches it. The delay falls with vctrl, so we walk the grid.
    function automatic real control_for_delay(input int band, input real delay);
        real high_delay;
        real low_delay;
        require_line(band);
        for (int i = 1; i < grid_size; i++) begin
            high_delay = table_value[LINE_RISE][band][i - 1];
            low_delay  = table_value[LINE_RISE][band][i];
            if (delay <= high_delay && delay >= low_delay && high_delay > low_delay)
                return grid[i - 1] + (high_delay - delay) / (high_delay - low_delay) * (grid[i] - grid[i - 1]);
        end
        return -1;
    endfunction

endpackage
