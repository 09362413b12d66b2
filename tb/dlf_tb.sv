// dlf_tb: self-checking unit bench of rtl/dlf.sv (Icarus Verilog 13, -g2012).
//
// Known-answer cases: preset load, integral step for every ki in both gears,
// rounding to the nearest quarter LSB (code and frac), saturation at both
// rails with the 16-cycle sat flag, sat judged on the integral alone,
// thermometer encoding of every code 0..64, sign and clamp of the
// proportional term in both gears (frac untouched by it); then a seeded
// random run against an independent reference model, cycle by cycle.
// Inputs change on the falling clock edge (as early does, from the detector's
// falling-edge flop); outputs are checked just before the next rising edge.
// Last line: "N passed, M failed"; exit code 1 on any failure ($fatal).
//
//   iverilog -g2012 -o build/rtl/dlf_tb.vvp rtl/dlf.sv tb/dlf_tb.sv
//   vvp -n build/rtl/dlf_tb.vvp
// The same bench on the synthesised netlist (rtl/build.sh does both):
//   V=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
//   iverilog -g2012 -DDLF_GATE -o build/rtl/dlf_tb_gate.vvp build/rtl/dlf_syn.v \
//       $V/sg13g2_stdcell.v $V/sg13g2_udp.v tb/dlf_tb.sv

`timescale 1ns/1ps

module dlf_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        gear = 1'b0;
    logic [6:0]  preset = 7'd0;
    logic [1:0]  preset_frac = 2'b00;
    logic [2:0]  kp_acq = 3'd0, kp_trk = 3'd0;
    logic [3:0]  ki_acq = 4'd15, ki_trk = 4'd15;
    logic [63:0] fine;
    logic [6:0]  code;
    logic [1:0]  frac;
    logic [8:0]  level;
    logic        sat;

    dlf dut (.*);

    // The integral: rtl/dlf.sv's integ (its register acc holds integral + 128),
    // or in the synthesised netlist (compiled with -DDLF_GATE) the flop
    // outputs that Yosys names after acc. The gate run checks the same answers.
`ifdef DLF_GATE
    wire [16:0] acc_w = {dut.\acc[16] , dut.\acc[15] , dut.\acc[14] , dut.\acc[13] ,
                         dut.\acc[12] , dut.\acc[11] , dut.\acc[10] , dut.\acc[9] ,
                         dut.\acc[8] , dut.\acc[7] , dut.\acc[6] , dut.\acc[5] ,
                         dut.\acc[4] , dut.\acc[3] , dut.\acc[2] , dut.\acc[1] ,
                         dut.\acc[0] };
    wire [16:0] integ_w = acc_w - 17'd128;
`else
    wire [16:0] integ_w = dut.integ;
`endif

    always #4 clk = ~clk;                        // 125 MHz

    int ps[8] = '{0, 1, 10, 32, 63, 64, 100, 127};   // presets tried
    int n_pass = 0;
    int n_fail = 0;

    final $display("%0d passed, %0d failed", n_pass, n_fail);

    function automatic logic [63:0] therm(input int c);
        logic [63:0] t;
        for (int i = 0; i < 64; i++) t[i] = (i < c);
        return t;
    endfunction

    task automatic check(input string what, input longint got, input longint want);
        if (got === want) begin
            n_pass++;
        end else begin
            n_fail++;
            $display("FAIL at %0t ns: %s: got %0d, want %0d", $time, what, got, want);
        end
    endtask

    // one clock cycle: rising edge, then inputs may change at the falling edge;
    // returns at the falling edge (outputs of the rising edge are settled)
    task automatic cycle(input int n = 1);
        repeat (n) @(negedge clk);
    endtask

    // reset to a preset with given gains; leaves rst_n high at a falling edge
    task automatic load(input int p);
        rst_n  = 1'b0;
        preset = 7'(p);
        cycle();
        rst_n  = 1'b1;
    endtask

    task automatic check_out(input string what, input int c, input int f = 0);
        check({what, " code"}, code, c);
        check({what, " fine"}, fine, therm(c));
        check({what, " frac"}, frac, f);
    endtask

    // -------------------------------------------------------------------------
    // reference model for the random run (integer arithmetic, 1/1024 LSB units)
    int  m_integ, m_code, m_frac, m_cnt;
    bit  m_sat;
    task automatic model_step(input bit r_n, input bit e, input bit g, input int p,
                              input int kpa, input int kpt, input int kia, input int kit);
        int st, kp, c;
        if (!r_n) begin
            m_integ = (p > 64 ? 64 : p) * 1024;
            m_code  = (p > 64 ? 64 : p);
            m_frac  = 0;
            m_cnt   = 0;
            m_sat   = 0;
            return;
        end
        st = 1024 >> (g ? kit : kia);
        kp = g ? kpt : kpa;
        m_integ = e ? m_integ + st : m_integ - st;
        if (m_integ > 65536) m_integ = 65536;
        if (m_integ < 0)     m_integ = 0;
        // nearest quarter LSB, half up: q = floor(4 integral + 1/2)
        c = (m_integ + 128) / 256;
        m_frac = c % 4;
        c = c / 4;
        c = e ? c + kp : c - kp;
        m_code = c > 64 ? 64 : (c < 0 ? 0 : c);
        if (m_integ == 0 || m_integ == 65536) begin
            m_cnt = m_cnt + 1;
            m_sat = (m_cnt >= 16);
        end else begin
            m_cnt = 0;
            m_sat = 0;
        end
    endtask

    initial begin : main
        int seed;
        seed = 20240611;

        // ---- preset load ----------------------------------------------------
        ki_acq = 4'd15; ki_trk = 4'd15; kp_acq = 3'd0; kp_trk = 3'd0;
        begin
            int want;
            foreach (ps[i]) begin
                rst_n = 1'b0; preset = 7'(ps[i]); early = 1'b1;
                cycle();
                want = ps[i] > 64 ? 64 : ps[i];
                check_out($sformatf("preset %0d", ps[i]), want);
                check($sformatf("preset %0d integral", ps[i]), integ_w, want * 1024);
                check($sformatf("preset %0d sat", ps[i]), sat, 0);
            end
        end

        // ---- preset with quarters (the calm mean at the gear shift) ---------
        // 20 3/4 loads as such; at 64 and above the quarters are dropped, so the
        // integral never passes the top rail
        begin
            static int fp[4] = '{20, 0, 63, 64};
            static int fq[4] = '{3, 1, 2, 3};
            int want, want_q;
            foreach (fp[i]) begin
                rst_n = 1'b0; preset = 7'(fp[i]); preset_frac = 2'(fq[i]); early = 1'b0;
                cycle();
                want   = fp[i] > 64 ? 64 : fp[i];
                want_q = fp[i] >= 64 ? 0 : fq[i];
                check_out($sformatf("preset %0d+%0d/4", fp[i], fq[i]), want, want_q);
                check($sformatf("preset %0d+%0d/4 integral", fp[i], fq[i]), integ_w,
                      want * 1024 + want_q * 256);
            end
            preset_frac = 2'b00;
        end

        // ---- integral step per gain, both gears -----------------------------
        for (int k = 0; k < 16; k++) begin
            int step;
            step = 1024 >> k;
            // acquisition, up
            gear = 1'b0; ki_acq = 4'(k); ki_trk = 4'd0; kp_acq = 3'd0;
            load(32); early = 1'b1;
            cycle();
            check($sformatf("acq ki=%0d up integral", k), integ_w, 32 * 1024 + step);
            // tracking, down (ki_acq set to something else: the gear must pick ki_trk)
            gear = 1'b1; ki_trk = 4'(k); ki_acq = 4'd0; kp_trk = 3'd0;
            load(32); early = 1'b0;
            cycle();
            check($sformatf("trk ki=%0d down integral", k), integ_w, 32 * 1024 - step);
        end

        // ---- rounding to the nearest quarter LSB, half up ----------------------
        // ki=3: 1/8 LSB a cycle. Up from 32.0, the integral after n cycles is
        // 32 + n/8 and the DCO sees floor(4 integral + 1/2) / 4: 32.125 reads
        // 32.25, 32.375 reads 32.5, 32.875 reads 33.0.
        begin
            static int up_code[9] = '{32, 32, 32, 32, 32, 32, 32, 33, 33};
            static int up_frac[9] = '{0, 1, 1, 2, 2, 3, 3, 0, 0};
            static int dn_code[9] = '{32, 32, 31, 31, 31, 31, 31, 31, 31};
            static int dn_frac[9] = '{0, 0, 3, 3, 2, 2, 1, 1, 0};
            gear = 1'b0; kp_acq = 3'd0; ki_acq = 4'd3;
            load(32); early = 1'b1;
            for (int n = 1; n <= 8; n++) begin
                cycle();
                check_out($sformatf("ki3 up %0d cycles", n), up_code[n], up_frac[n]);
            end
            // down from 32.0: 31.875 reads 32.0, 31.75 and 31.625 read 31.75
            load(32); early = 1'b0;
            for (int n = 1; n <= 8; n++) begin
                cycle();
                check_out($sformatf("ki3 down %0d cycles", n), dn_code[n], dn_frac[n]);
            end
        end
        // ki=1: half an LSB a cycle: 10 -> 10.5 reads 10 + fh; 10 -> 9.5 reads 9 + fh.
        ki_acq = 4'd1;
        load(10); early = 1'b1; cycle(); check_out("ki1 10.5", 10, 2);
        load(10); early = 1'b0; cycle(); check_out("ki1 9.5", 9, 2);
        // ki=2: a quarter a cycle, each step shows on fq
        ki_acq = 4'd2;
        load(10); early = 1'b1;
        cycle(); check_out("ki2 10.25", 10, 1);
        cycle(); check_out("ki2 10.5", 10, 2);
        cycle(); check_out("ki2 10.75", 10, 3);
        cycle(); check_out("ki2 11.0", 11, 0);
        // ki=6: 1/64 LSB a cycle: 7 cycles 32.109 reads 32.0, 8 cycles 32.125 reads 32.25.
        ki_acq = 4'd6;
        load(32); early = 1'b1;
        cycle(7); check_out("ki6 up 7 cycles", 32, 0);
        cycle(1); check_out("ki6 up 8 cycles", 32, 1);
        // ki=10: 1/1024 LSB a cycle: 128 cycles to 32.125.
        ki_acq = 4'd10;
        load(32); early = 1'b1;
        cycle(127); check_out("ki10 up 127 cycles", 32, 0);
        cycle(1);   check_out("ki10 up 128 cycles", 32, 1);
        // ki=11..15: frozen.
        ki_acq = 4'd11;
        load(32); early = 1'b1;
        cycle(600); check_out("ki11 frozen", 32);
        check("ki11 integral", integ_w, 32 * 1024);

        // ---- saturation at the top rail, sat after 16 cycles ----------------
        ki_acq = 4'd0; kp_acq = 3'd0; gear = 1'b0;
        load(63); early = 1'b1;
        for (int n = 1; n <= 20; n++) begin
            cycle();
            check($sformatf("top n=%0d integral", n), integ_w, 65536);
            check($sformatf("top n=%0d sat", n), sat, n >= 16);
        end
        check_out("top rail code", 64);
        early = 1'b0; cycle();
        check("top leave integral", integ_w, 63 * 1024);
        check("top leave sat", sat, 0);
        check_out("top leave code", 63);
        // the rail again: the count restarts
        early = 1'b1;
        for (int n = 1; n <= 16; n++) begin
            cycle();
            check($sformatf("top again n=%0d sat", n), sat, n >= 16);
        end

        // ---- saturation at the bottom rail ----------------------------------
        load(1); early = 1'b0;
        for (int n = 1; n <= 20; n++) begin
            cycle();
            check($sformatf("bottom n=%0d integral", n), integ_w, 0);
            check($sformatf("bottom n=%0d sat", n), sat, n >= 16);
        end
        check_out("bottom rail code", 0);
        early = 1'b1; cycle();
        check("bottom leave sat", sat, 0);
        check_out("bottom leave code", 1);
        // a half-LSB step lands on 0 exactly and never wraps
        ki_acq = 4'd1;
        load(1); early = 1'b0;
        cycle(); check("ki1 1.0 -> 0.5", integ_w, 512);
        check_out("ki1 0.5", 0, 2);
        cycle(); check("ki1 0.5 -> 0", integ_w, 0);
        cycle(); check("ki1 stays 0", integ_w, 0);
        // the top with a big step from 64.0 stays at 64.0
        ki_acq = 4'd0;
        load(64); early = 1'b1;
        cycle(); check("64 + 1 clamps", integ_w, 65536);

        // ---- sat judged on the integral alone -------------------------------
        // total at 64 by the P term, integral at 62 (frozen): no sat
        ki_acq = 4'd15; kp_acq = 3'd4;
        load(62); early = 1'b1;
        cycle(40);
        check_out("P drives total to the rail", 64);
        check("no sat from the total", sat, 0);
        // integral at the rail (frozen at 64.0), total 60 by the P term: sat
        load(64); early = 1'b0;
        cycle(15); check("integral rail 15 cycles sat", sat, 0);
        cycle(1);  check("integral rail 16 cycles sat", sat, 1);
        check_out("integral rail, P down", 60);

        // ---- thermometer for every code -------------------------------------
        ki_acq = 4'd15; kp_acq = 3'd0; gear = 1'b0;
        for (int c = 0; c <= 64; c++) begin
            load(c); early = 1'b1;
            cycle();
            check_out($sformatf("therm %0d", c), c);
            if (c > 0)  check($sformatf("therm %0d bit below", c), fine[c-1], 1);
            if (c < 64) check($sformatf("therm %0d bit at", c), fine[c], 0);
        end

        // ---- P term sign and clamp, both gears ------------------------------
        ki_acq = 4'd15; ki_trk = 4'd15;
        gear = 1'b0; kp_acq = 3'd3; kp_trk = 3'd2;
        load(20); early = 1'b1; cycle(); check_out("acq kp3 early", 23);
        early = 1'b0; cycle(); check_out("acq kp3 late", 17);
        gear = 1'b1;
        early = 1'b1; cycle(); check_out("trk kp2 early", 22);
        early = 1'b0; cycle(); check_out("trk kp2 late", 18);
        kp_trk = 3'd0;
        early = 1'b1; cycle(); check_out("trk kp0 early", 20);
        early = 1'b0; cycle(); check_out("trk kp0 late", 20);
        gear = 1'b0; kp_acq = 3'd4;
        load(2);  early = 1'b0; cycle(); check_out("clamp at 0", 0);
        load(62); early = 1'b1; cycle(); check_out("clamp at 64", 64);
        load(64); early = 1'b1; cycle(); check_out("64 + 4", 64);
        load(0);  early = 1'b0; cycle(); check_out("0 - 4", 0);
        // frac is the integral's, whatever the P term and its clamp do
        ki_acq = 4'd1; kp_acq = 3'd3;
        load(20); early = 1'b1; cycle(); check_out("acq kp3 integral 20.5", 23, 2);
        early = 1'b0; cycle(); check_out("acq kp3 integral 20.0", 17, 0);
        ki_acq = 4'd2; kp_acq = 3'd4;
        load(63); early = 1'b1; cycle(3); check_out("clamp at 64, integral 63.75", 64, 3);
        load(1); early = 1'b0; cycle(3); check_out("clamp at 0, integral 0.25", 0, 1);

        // ---- seeded random run against the model ----------------------------
        begin
            int kpa, kpt, kia, kit, p;
            bit r, e, g;
            kpa = 3; kpt = 0; kia = 3; kit = 6; p = 32; g = 0;
            rst_n = 1'b0; preset = 7'(p); early = 1'b0;
            model_step(0, 0, g, p, kpa, kpt, kia, kit);
            cycle();
            for (int n = 0; n < 20000; n++) begin
                // decide this cycle's inputs (applied at a falling edge)
                r = ($urandom(seed) % 500) != 0;   // rare resets
                seed = seed + 1;
                e = $urandom(seed) % 2;
                seed = seed + 7;
                if (($urandom(seed) % 300) == 0) begin
                    g   = ~g;
                    kpa = $urandom(seed) % 5;
                    kpt = $urandom(seed) % 3;
                    kia = $urandom(seed) % 12;
                    kit = $urandom(seed) % 12;
                    p   = $urandom(seed) % 80;
                end
                // long one-sided runs now and then, to reach the rails
                if ((n / 1000) % 4 == 3) e = ((n / 1000) % 8) == 3;
                seed = seed + 13;
                rst_n = r; early = e; gear = g; preset = 7'(p);
                kp_acq = 3'(kpa); kp_trk = 3'(kpt); ki_acq = 4'(kia); ki_trk = 4'(kit);
                model_step(r, e, g, p, kpa, kpt, kia, kit);
                cycle();
                check("random code", code, m_code);
                check("random fine", fine, therm(m_code));
                check("random frac", frac, m_frac);
                check("random level", level, (m_integ + 128) / 256);
                check("random sat", sat, m_sat);
                check("random integral", integ_w, m_integ);
            end
        end

        if (n_fail != 0)
            $fatal(1, "dlf_tb: %0d checks failed", n_fail);
        $finish;
    end

endmodule
