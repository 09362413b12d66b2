// Parameters, event log and assertion count of the real-number model
`timescale 1ps/1fs

package rnm_pkg;

    localparam int NBANDS = 64;

    // parameters from the blocks bench (model/rnm.py names them)
    real dco_f00_hz [NBANDS];
    real dco_f64_hz [NBANDS];
    real dco_prop_step_hz;
    real dco_half_unit_lsb;
    real dco_quarter_unit_lsb;
    /* verilator lint_off UNUSEDSIGNAL */
    real dco_frac_units_measured;      // read by model/rnm.py only
    /* verilator lint_on UNUSEDSIGNAL */
    real div_delay_ps;
    real refbuf_delay_ps;
    real bbpd_offset_ps;
    real bbpd_tau_ps;
    real bbpd_latch_ps;
    real bbpd_window_ps;
    real logic_rise_ps;
    real logic_fall_ps;

    int  log_fd = 0;
    int  failures = 0;

    function automatic void fail(string who, string what);
        failures++;
        $display("ASSERT %s at %0.3f ps: %s", who, $realtime, what);
        if (log_fd != 0)
            $fdisplay(log_fd, "A %0.3f %s %s", $realtime, who, what);
    endfunction

    function automatic int open_log(string path);
        log_fd = $fopen(path, "w");
        return log_fd;
    endfunction

    function automatic void mark(string name);
        if (log_fd != 0)
            $fdisplay(log_fd, "S %0.3f %s", $realtime, name);
    endfunction

    // parameter file

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic string trim(string s);
        int a = 0;
        int b = s.len() - 1;
        while (a <= b && is_space(s.getc(a))) a++;
        while (b >= a && is_space(s.getc(b))) b--;
        return (a > b) ? "" : s.substr(a, b);
    endfunction

    // A scalar name's slot, or -1; table names are matched separately.
    function automatic int scalar_slot(string name);
        case (name)
            "dco_prop_step_hz":        return 0;
            "dco_half_unit_lsb":       return 1;
            "dco_quarter_unit_lsb":    return 2;
            "dco_frac_units_measured": return 3;
            "div_delay_ps":            return 4;
            "refbuf_delay_ps":         return 5;
            "bbpd_offset_ps":          return 6;
            "bbpd_tau_ps":             return 7;
            "bbpd_latch_ps":           return 8;
            "bbpd_window_ps":          return 9;
            "logic_rise_ps":           return 10;
            "logic_fall_ps":           return 11;
            default:                   return -1;
        endcase
    endfunction

    localparam int NSCALAR = 12;

    function automatic void set_scalar(int slot, real v);
        case (slot)
            0:  dco_prop_step_hz = v;
            1:  dco_half_unit_lsb = v;
            2:  dco_quarter_unit_lsb = v;
            3:  dco_frac_units_measured = v;
            4:  div_delay_ps = v;
            5:  refbuf_delay_ps = v;
            6:  bbpd_offset_ps = v;
            7:  bbpd_tau_ps = v;
            8:  bbpd_latch_ps = v;
            9:  bbpd_window_ps = v;
            10: logic_rise_ps = v;
            11: logic_fall_ps = v;
            default: ;
        endcase
    endfunction

    function automatic int load_params(string path);
        int fd;
        int errors = 0;
        int lineno = 0;
        string line;
        bit seen_scalar [NSCALAR];
        bit seen_f00 [NBANDS];
        bit seen_f64 [NBANDS];

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("rnm: cannot open parameter file %s", path);
            return 1;
        end
        foreach (seen_scalar[i]) seen_scalar[i] = 0;
        foreach (seen_f00[i]) begin
            seen_f00[i] = 0;
            seen_f64[i] = 0;
        end

        while ($fgets(line, fd) != 0) begin
            int eq = -1;
            string name;
            string text;
            /* verilator lint_off UNUSEDSIGNAL */
            string rest;
            /* verilator lint_on UNUSEDSIGNAL */
            real v;
            int n;
            int slot;
            bit found;

            lineno++;
            line = trim(line);
            if (line.len() == 0 || line.getc(0) == "#")
                continue;
            for (int i = 0; i < line.len(); i++)
                if (line.getc(i) == "=" && eq < 0) eq = i;
            if (eq <= 0 || eq == line.len() - 1) begin
                $display("rnm: %s:%0d: not a 'name = value' line", path, lineno);
                errors++;
                continue;
            end
            name = trim(line.substr(0, eq - 1));
            text = trim(line.substr(eq + 1, line.len() - 1));
            // one number and nothing after it (Verilator returns -1 when the
            // text ends before %s)
            rest = "";
            n = $sscanf(text, "%f", v);
            if (n == 1 && $sscanf(text, "%f%s", v, rest) == 2) n = 2;
            if (n != 1 || v != v) begin
                $display("rnm: %s:%0d: value of %s is not one number", path, lineno, name);
                errors++;
                continue;
            end

            slot = scalar_slot(name);
            found = 0;
            if (slot >= 0) begin
                found = 1;
                if (seen_scalar[slot]) begin
                    $display("rnm: %s:%0d: %s given twice", path, lineno, name);
                    errors++;
                end
                seen_scalar[slot] = 1;
                set_scalar(slot, v);
            end else begin
                for (int b = 0; b < NBANDS && !found; b++) begin
                    if (name == $sformatf("dco_b%02d_f00_hz", b)) begin
                        found = 1;
                        if (seen_f00[b]) errors++;
                        seen_f00[b] = 1;
                        dco_f00_hz[b] = v;
                    end else if (name == $sformatf("dco_b%02d_f64_hz", b)) begin
                        found = 1;
                        if (seen_f64[b]) errors++;
                        seen_f64[b] = 1;
                        dco_f64_hz[b] = v;
                    end
                end
            end
            if (!found) begin
                $display("rnm: %s:%0d: unknown name %s", path, lineno, name);
                errors++;
            end
        end
        $fclose(fd);

        foreach (seen_scalar[i])
            if (!seen_scalar[i]) begin
                $display("rnm: %s: a scalar parameter (slot %0d) is missing", path, i);
                errors++;
            end
        foreach (seen_f00[b])
            if (!seen_f00[b] || !seen_f64[b]) begin
                $display("rnm: %s: band %0d of the DCO table is missing", path, b);
                errors++;
            end
        foreach (dco_f00_hz[b])
            if (seen_f00[b] && seen_f64[b] && !(dco_f00_hz[b] > dco_f64_hz[b] && dco_f64_hz[b] > 0)) begin
                $display("rnm: %s: band %0d: fine 64 must lie below fine 0, both above 0", path, b);
                errors++;
            end
        return errors;
    endfunction

endpackage
