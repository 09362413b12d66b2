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

    // run arguments

    function automatic int int_arg(string name, int fallback);
        int v;
        if ($value$plusargs({name, "=%d"}, v)) return v;
        return fallback;
    endfunction

    function automatic real real_arg(string name, real fallback);
        real v;
        if ($value$plusargs({name, "=%f"}, v)) return v;
        return fallback;
    endfunction

    // knobs of rnm_analog, which a harness may move during a run
    typedef struct {
        real         f_ref_hz;
        real         ref_delay_ps;      // later reference edges, a phase step
        real         drift_hz_per_us;   // DCO drift
        int          gap_band;          // bands above it run gap_hz lower
        real         gap_hz;
        real         fb_shift_ps;       // detector balance moved by this much
        int          det_mode;          // 0 normal, 1 alternating, 2 pattern, 3 inverted, 4 runs
        logic [15:0] det_pattern;
        int          det_pattern_len;
        int          det_run_len;       // mode 4: equal decisions in a run
        int          det_run_period;    // mode 4: decisions from one run's start to the next
        int          seed;
        logic        div_start_free;    // divider started by the bench, not the logic
        real         div_start_fb_ps;
    } knobs_t;

    localparam knobs_t KNOBS = '{f_ref_hz: 125.0e6, ref_delay_ps: 0.0, drift_hz_per_us: 0.0,
                                 gap_band: -1, gap_hz: 0.0, fb_shift_ps: 0.0, det_mode: 0,
                                 det_pattern: 16'd0, det_pattern_len: 1, det_run_len: 20,
                                 det_run_period: 20, seed: 1,
                                 div_start_free: 1'b0, div_start_fb_ps: 0.0};

    // the knobs a harness takes from its arguments, the others at their defaults
    function automatic knobs_t knob_args();
        knobs_t k = KNOBS;
        k.f_ref_hz        = real_arg("fref", k.f_ref_hz);
        k.drift_hz_per_us = real_arg("drift_hz_per_us", k.drift_hz_per_us);
        k.gap_band        = int_arg("gap_band", k.gap_band);
        k.gap_hz          = real_arg("gap_hz", k.gap_hz);
        k.fb_shift_ps     = real_arg("fb_shift_ps", k.fb_shift_ps);
        k.det_mode        = int_arg("det_mode", k.det_mode);
        k.det_pattern     = 16'(int_arg("det_pattern", 0));
        k.det_pattern_len = int_arg("det_len", k.det_pattern_len);
        k.det_run_len     = int_arg("det_run", k.det_run_len);
        k.det_run_period  = int_arg("det_period", k.det_run_period);
        k.seed            = int_arg("seed", k.seed);
        return k;
    endfunction

    // +params read and +log opened, with the run's reference and detector
    // balance as its first lines; a run without either stops here
    function automatic void open_run(real f_ref_hz);
        string params_path, log_path;
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "rnm: +params=FILE missing");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "rnm: +log=FILE missing");
        if (load_params(params_path) != 0) $fatal(1, "rnm: bad parameter file %s", params_path);
        if (open_log(log_path) == 0) $fatal(1, "rnm: cannot write %s", log_path);
        $fdisplay(log_fd, "P f_ref_hz %0.6f", f_ref_hz);
        $fdisplay(log_fd, "P offset_ps %0.6f", bbpd_offset_ps);
    endfunction

    task automatic end_run();
        $fdisplay(log_fd, "E %0.3f failures %0d", $realtime, failures);
        $fclose(log_fd);
        $display("rnm: failures = %0d", failures);
        $finish;
    endtask

    // start registers of roatix_ctrl

    localparam logic [3:0] REG_CTRL = 4'd0, REG_GAIN = 4'd1, REG_PRESET = 4'd2,
                           REG_BAND_STEP = 4'd3, REG_WAIT = 4'd6;

    typedef struct {
        logic [3:0]  addr;
        logic [15:0] data;
    } reg_write_t;

    typedef reg_write_t reg_writes_t[$];

    // Writes of a start, in order. A preset start sets preset_mode, keeps the
    // corrector enabled as after reset and clears WAIT last, so the sequencer
    // leaves its waits with the other registers in place. A gain below 0 keeps
    // the reset gains.
    /* verilator lint_off UNUSEDSIGNAL */
    function automatic reg_writes_t start_writes(int band_step, int gain, bit preset,
                                                 int band, int code);
    /* verilator lint_on UNUSEDSIGNAL */
        reg_writes_t writes;
        writes.push_back('{REG_BAND_STEP, 16'(band_step)});
        if (preset) begin
            writes.push_back('{REG_CTRL, 16'h0003});
            writes.push_back('{REG_PRESET, 16'({7'(code), 6'(band)})});
        end
        if (gain >= 0) writes.push_back('{REG_GAIN, 16'(gain)});
        if (preset) writes.push_back('{REG_WAIT, 16'h0000});
        return writes;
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

    // Sets the scalar parameter of that name; 0 when the name is not a scalar.
    function automatic bit set_scalar(string name, real v);
        case (name)
            "dco_prop_step_hz":        dco_prop_step_hz = v;
            "dco_half_unit_lsb":       dco_half_unit_lsb = v;
            "dco_quarter_unit_lsb":    dco_quarter_unit_lsb = v;
            "dco_frac_units_measured": dco_frac_units_measured = v;
            "div_delay_ps":            div_delay_ps = v;
            "refbuf_delay_ps":         refbuf_delay_ps = v;
            "bbpd_offset_ps":          bbpd_offset_ps = v;
            "bbpd_tau_ps":             bbpd_tau_ps = v;
            "bbpd_latch_ps":           bbpd_latch_ps = v;
            "bbpd_window_ps":          bbpd_window_ps = v;
            "logic_rise_ps":           logic_rise_ps = v;
            "logic_fall_ps":           logic_fall_ps = v;
            default:                   return 0;
        endcase
        return 1;
    endfunction

    localparam int NSCALAR = 12;

    function automatic int load_params(string path);
        int fd;
        int errors = 0;
        int lineno = 0;
        string line;
        bit seen_scalar [string];
        bit seen_f00 [NBANDS];
        bit seen_f64 [NBANDS];

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("rnm: cannot open parameter file %s", path);
            return 1;
        end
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

            found = set_scalar(name, v);
            if (found) begin
                if (seen_scalar.exists(name)) begin
                    $display("rnm: %s:%0d: %s given twice", path, lineno, name);
                    errors++;
                end
                seen_scalar[name] = 1;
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

        if (seen_scalar.num() < NSCALAR) begin
            $display("rnm: %s: %0d of the %0d scalar parameters are missing", path,
                     NSCALAR - seen_scalar.num(), NSCALAR);
            errors += NSCALAR - seen_scalar.num();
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
