// dlf_replay: drives the synthesised dlf netlist with the decisions that a
// loop run recorded, one line a reference cycle, and dumps the activity of
// every cell pin for OpenSTA (rtl/power.sh, rtl/power.tcl). Not a test: it
// checks nothing but its input file.
//
// Input file (+in=FILE): one line a reference cycle, "rst_n early gear", the
// values the filter sampled at that cycle's rising edge in the loop run.
// Plusargs: +preset=N +kpa=N +kpt=N +kia=N +kit=N (the loop's constant
// inputs), +vcd=FILE (activity dump, scope dlf_replay.u_dlf).
// Inputs change at the falling edge, as early does from the detector's
// falling-edge flop; the clock is the 8 ns reference.

`timescale 1ps/1ps

module dlf_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0, early = 1'b0, gear = 1'b0;
    logic [6:0]  preset;
    logic [2:0]  kp_acq, kp_trk;
    logic [3:0]  ki_acq, ki_trk;
    logic [63:0] fine;
    logic [6:0]  code;
    logic [1:0]  frac;
    logic        sat;

    dlf u_dlf (.clk(clk), .rst_n(rst_n), .early(early), .gear(gear),
               .preset(preset), .preset_frac(2'b00), .kp_acq(kp_acq), .kp_trk(kp_trk),
               .ki_acq(ki_acq), .ki_trk(ki_trk), .fine(fine), .code(code),
               .frac(frac), .level(), .sat(sat));

    always #4000 clk = ~clk;

    string in_file, vcd_file;
    int fd, n, a, b, c, cycles, v;

    initial begin
        if (!$value$plusargs("in=%s", in_file)) $fatal(1, "dlf_replay: no +in=FILE");
        if (!$value$plusargs("preset=%d", v)) $fatal(1, "dlf_replay: no +preset");
        preset = v[6:0];
        if (!$value$plusargs("kpa=%d", v)) $fatal(1, "dlf_replay: no +kpa");
        kp_acq = v[2:0];
        if (!$value$plusargs("kpt=%d", v)) $fatal(1, "dlf_replay: no +kpt");
        kp_trk = v[2:0];
        if (!$value$plusargs("kia=%d", v)) $fatal(1, "dlf_replay: no +kia");
        ki_acq = v[3:0];
        if (!$value$plusargs("kit=%d", v)) $fatal(1, "dlf_replay: no +kit");
        ki_trk = v[3:0];
        fd = $fopen(in_file, "r");
        if (fd == 0) $fatal(1, "dlf_replay: cannot open %s", in_file);
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, u_dlf);
        end
        cycles = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d\n", a, b, c);
            if (n != 3) $fatal(1, "dlf_replay: line %0d of %s is not 'rst_n early gear'",
                               cycles + 1, in_file);
            @(negedge clk);
            rst_n = a[0]; early = b[0]; gear = c[0];
            cycles++;
        end
        @(posedge clk);
        #1;
        $display("replay_cycles = %0d", cycles);
        $display("replay_code_end = %0d", code);
        $finish;
    end

endmodule
