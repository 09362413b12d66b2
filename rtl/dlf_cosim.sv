// dlf_cosim: wrapper of dlf for ngspice's d_cosim code model under Icarus
// Verilog (simulation="ivlng"). Not synthesised.
//
// The Icarus shim (ivlng.so / ivlng.vpi) maps the d_cosim node vectors onto
// the top module's ports in declaration order, the first node of each port
// being its most significant bit, and it handles at most 32 bits a port
// (it keeps each port in one 32-bit VPI vector word). So the inputs are one
// 25-bit vector and the outputs three vectors that read, concatenated in
// declaration order, as one 74-bit MSB-first stream {fine[63:0], code, sat,
// frac}; the bit order below is the deck's node order.
//
// The outputs are undefined (x, the dac_bridge's out_undef) until the first
// rising clk with rst_n low; the shim drives every input 0 at time 0.
//
// Activity dump for the power run: the plusarg +vcd (passed through
// d_cosim's sim_args after the .vvp path; ivlng hands them to vvp) writes
// the scope dlf_cosim.u_dlf to dlf_act.vcd in the working directory
// (+vcd:FILE names another file; ngspice's parser rejects an '=' inside the
// sim_args strings). Built against the synthesised netlist
// (build/rtl/dlf_syn.v and the kit's cell models instead of rtl/dlf.sv),
// the dump holds the ports of every cell instance, which are the pins that
// OpenSTA's read_vcd annotates (rtl/power.tcl).
// Build commands: rtl/build.sh. Icarus must select this module as the only
// root (iverilog -s dlf_cosim): the shim takes the first root it finds.

`timescale 1ps/1ps

module dlf_cosim (
    input  logic [24:0] din,
    output logic [31:0] fine_hi,
    output logic [31:0] fine_lo,
    output logic [9:0]  stat
);

    logic [63:0] fine;
    logic [6:0]  code;
    logic [1:0]  frac;
    logic        sat;

    dlf u_dlf (
        .clk         (din[24]),
        .rst_n       (din[23]),
        .early       (din[22]),
        .gear        (din[21]),
        .preset      (din[20:14]),
        .preset_frac (2'b00),
        .kp_acq      (din[13:11]),
        .kp_trk      (din[10:8]),
        .ki_acq      (din[7:4]),
        .ki_trk      (din[3:0]),
        .fine        (fine),
        .code        (code),
        .frac        (frac),
        .level       (),
        .sat         (sat)
    );

    assign fine_hi = fine[63:32];
    assign fine_lo = fine[31:0];
    assign stat    = {code, sat, frac};

    // depth 2: in the netlist, the ports of every cell instance
    // (u_dlf._0566_.X ...), which are the pins OpenSTA's read_vcd annotates
    // (it matches pins, not nets); for the RTL, depth 1 and 2 are the same
    string vcd_file;
    initial begin
        if ($value$plusargs("vcd:%s", vcd_file) || $test$plusargs("vcd")) begin
            if (vcd_file == "")
                vcd_file = "dlf_act.vcd";
            $dumpfile(vcd_file);
            $dumpvars(2, u_dlf);
        end
    end

endmodule
