// dlf: proportional-integral loop filter of the Roatix bang-bang PLL.
//
// One clock domain: clk is the 125 MHz reference (8 ns), every flop on its
// rising edge. Reset is SYNCHRONOUS: while rst_n is low at a rising edge the
// integral loads preset << 10, the outputs show the preset code and the
// saturation counter clears. The same mechanism lets a controller reload the
// integral (for example after a band change) by holding rst_n low for one
// cycle with a new preset. Until the first rising edge with rst_n low the
// flops hold no defined value: the caller starts with rst_n low.
//
// Sign convention: early = 1 means fb was early, the DCO runs fast; adding
// fine code adds varactor capacitance and lowers the frequency, so the error
// D is +1 when early = 1 and -1 when early = 0. early comes from a flop on the
// falling reference edge, so it is stable at the rising edge sampled here.
//
// Integral: unsigned 6.10 fixed point in 17 bits (the 17th bit holds code 64:
// 64 << 10 = 65536), registered with an offset of half an LSB (acc, below). Each cycle it moves by D * (1024 >> ki) in units of
// 1/1024 LSB (ki 0 gives 1 LSB a cycle, ki 10 gives 1/1024 LSB, ki >= 11
// freezes the integral), and saturates at 0 and at 64.0.
// Code: round half up, code = (integral + 512) >> 10, so the residual of the
// integral path is at most half an LSB.
// Total: code_total = clamp(code + P * D, 0, 64), P = kp_acq when gear = 0
// (acquisition), kp_trk when gear = 1 (tracking); P is meant to be 0..4.
// The total uses the integral after this cycle's update, so a decision
// reaches the fine code one clock-to-output after the edge that samples it.
//
// Outputs, all registered on the rising edge:
//   fine[63:0]  thermometer of code_total, fine[i] = 1 for i < code_total
//   code[6:0]   code_total itself (for benches and the lock detector)
//   sat         1 from the 16th consecutive rising edge at which the
//               integral register (alone, not the total) takes a rail value,
//               0 or 64.0; stays 1 while it remains there, clears at the first
//               edge that leaves the rail and on reset.
// Which rail: code is >= 60 at the top rail and <= 4 at the bottom one
// (P <= 4), so code[6:5] tells them apart.

module dlf (
    input  logic        clk,
    input  logic        rst_n,     // synchronous, active low
    input  logic        early,     // 1: fb early, DCO fast, raise the code
    input  logic        gear,      // 0: acquisition, 1: tracking
    input  logic [6:0]  preset,    // code 0..64 loaded on reset (above 64 reads 64)
    input  logic [2:0]  kp_acq,    // proportional step in LSB, acquisition
    input  logic [2:0]  kp_trk,    // proportional step in LSB, tracking (normally 0)
    input  logic [3:0]  ki_acq,    // integral step 2^-ki LSB a cycle, acquisition
    input  logic [3:0]  ki_trk,    // integral step 2^-ki LSB a cycle, tracking
    output logic [63:0] fine,
    output logic [6:0]  code,
    output logic        sat
);

    localparam int FRAC = 10;                   // fraction bits of the integral
    localparam int IW   = 17;                   // 6 integer + 10 fraction + headroom for 64
    localparam logic [IW-1:0] TOP = IW'(64) << FRAC;  // 64.0
    localparam int CODE_MAX = 64;
    localparam int SAT_CYCLES = 16;

    // The register holds the integral plus half an LSB (acc = integral + 512),
    // so the rounded code is its top bits with no adder: code = acc >> 10.
    localparam logic [IW-1:0] HALF = IW'(1) << (FRAC - 1);
    localparam logic [IW-1:0] ACC_LO = HALF;             // integral 0
    localparam logic [IW-1:0] ACC_HI = TOP + HALF;       // integral 64.0
    logic [IW-1:0] acc;                         // registered integral + 0.5 LSB
    logic [4:0]    rail_cnt;                    // consecutive cycles at a rail, saturates at 16

    // Both outcomes of this cycle's decision are computed from the registered
    // state and the gains alone; early only selects between them in front of
    // the flops. early leaves the detector's falling-edge flop half a cycle
    // (4 ns) before the edge that samples it, so its cone must stay shallow
    // (after synthesis about 1 ns at typical, most of it the fanout of ~100).

    // ---- gains of the current gear -------------------------------------------
    logic [3:0]    ki;
    logic [2:0]    kp;
    logic [10:0]   step;                        // 1024 >> ki, 0..1024
    logic [6:0]    preset_c;

    assign ki       = gear ? ki_trk : ki_acq;
    assign kp       = gear ? kp_trk : kp_acq;
    assign step     = 11'd1024 >> ki;
    assign preset_c = (preset > 7'd64) ? 7'd64 : preset;

    // ---- next integral, both directions --------------------------------------
    logic [IW:0]   sum_up;                      // one bit more for the carry past the top
    logic [IW-1:0] acc_up, acc_dn;

    assign sum_up = {1'b0, acc} + (IW + 1)'(step);
    assign acc_up = (sum_up > {1'b0, ACC_HI}) ? ACC_HI : sum_up[IW-1:0];   // saturate at 64.0
    assign acc_dn = (acc < ACC_LO + IW'(step)) ? ACC_LO : acc - IW'(step);  // saturate at 0

    // ---- code: round half up (the register's offset), then the P term -------
    /* verilator lint_off UNUSEDSIGNAL */
    logic [IW-1:0] integ;                       // the integral itself, for benches only
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]    code_up, code_dn;            // 0..64
    logic [7:0]    sum_p;                       // code_up + kp, 0..71
    logic [6:0]    total_up, total_dn;          // clamp(code + kp, ., 64), clamp(code - kp, 0, .)

    assign integ    = acc - HALF;
    assign code_up  = acc_up[IW-1:FRAC];
    assign code_dn  = acc_dn[IW-1:FRAC];
    assign sum_p    = {1'b0, code_up} + {5'd0, kp};
    assign total_up = (sum_p > 8'(CODE_MAX)) ? 7'(CODE_MAX) : sum_p[6:0];
    assign total_dn = (code_dn < {4'd0, kp}) ? 7'd0 : code_dn - {4'd0, kp};

    // ---- thermometers --------------------------------------------------------
    logic [63:0] therm_up, therm_dn, therm_preset;
    always_comb begin
        for (int i = 0; i < 64; i++) begin
            therm_up[i]     = (7'(i) < total_up);
            therm_dn[i]     = (7'(i) < total_dn);
            therm_preset[i] = (7'(i) < preset_c);
        end
    end

    // ---- rails, judged on the integral alone ---------------------------------
    logic rail_up, rail_dn, at_rail_next;
    assign rail_up      = (acc_up == ACC_LO) || (acc_up == ACC_HI);
    assign rail_dn      = (acc_dn == ACC_LO) || (acc_dn == ACC_HI);
    assign at_rail_next = early ? rail_up : rail_dn;

    // ---- registers -----------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc      <= {preset_c, 1'b1, {(FRAC - 1){1'b0}}};   // preset + 0.5
            fine     <= therm_preset;
            code     <= preset_c;
            rail_cnt <= '0;
            sat      <= 1'b0;
        end else begin
            acc   <= early ? acc_up : acc_dn;
            fine  <= early ? therm_up : therm_dn;
            code  <= early ? total_up : total_dn;
            if (!at_rail_next) begin
                rail_cnt <= '0;
                sat      <= 1'b0;
            end else begin
                if (rail_cnt != 5'(SAT_CYCLES))
                    rail_cnt <= rail_cnt + 5'd1;
                sat <= (rail_cnt >= 5'(SAT_CYCLES - 1));
            end
        end
    end

endmodule
