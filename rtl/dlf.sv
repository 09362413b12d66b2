// Proportional-integral loop filter of the Roatix bang-bang PLL, clocked by the
// 125 MHz reference. Each cycle the integral (6.10 fixed point) moves by
// 2^-ki LSB towards the decision and saturates at 0 and 64.0; the DCO sees it
// rounded to a quarter LSB, the integer part on the thermometer (plus, in
// acquisition, a proportional term of kp LSB) and the two fractional bits on
// the half and quarter varactor units. The saturation flag is judged on the
// integral alone and rises after 16 cycles at a rail.
//
// early = 1 means fb was early and the DCO runs fast; more fine code adds
// capacitance, so early raises the integral. early comes from the detector's
// falling-edge flop and is stable half a cycle before the edge that samples it.
// Reset is synchronous: while rst_n is low at a rising edge the integral loads
// preset, which also lets a controller reload it for one cycle (a band walk).

module dlf (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        gear,      // 0 acquisition, 1 tracking
    input  logic [6:0]  preset,    // above 64 reads 64
    input  logic [2:0]  kp_acq,
    input  logic [2:0]  kp_trk,
    input  logic [3:0]  ki_acq,    // step 2^-ki LSB, 11 and above freeze the integral
    input  logic [3:0]  ki_trk,
    output logic [63:0] fine,
    output logic [6:0]  code,      // integer part of the total, 0..64
    output logic [1:0]  frac,      // {fh, fq}: half and quarter LSB of the integral
    output logic [8:0]  level,     // the integral rounded to a quarter LSB, 0..256
    output logic        sat
);

    localparam int FRAC = 10;
    localparam int IW   = 17;
    localparam logic [IW-1:0] TOP = IW'(64) << FRAC;
    localparam int CODE_MAX = 64;
    localparam int SAT_CYCLES = 16;

    // The register holds the integral plus an eighth of an LSB, so its top
    // nine bits are the integral rounded half up to a quarter LSB (residual at
    // most 1/8 LSB) and no adder sits in front of the outputs.
    localparam logic [IW-1:0] EIGHTH = IW'(1) << (FRAC - 3);
    localparam logic [IW-1:0] ACC_LO = EIGHTH;
    localparam logic [IW-1:0] ACC_HI = TOP + EIGHTH;
    logic [IW-1:0] acc;
    logic [4:0]    rail_cnt;

    // Both outcomes of the decision are computed from the registered state;
    // early only selects between them in front of the flops, because it
    // arrives half a cycle before the edge and its cone must stay shallow.

    // gains of the current gear
    logic [3:0]    ki;
    logic [2:0]    kp;
    logic [10:0]   step;
    logic [6:0]    preset_c;

    assign ki       = gear ? ki_trk : ki_acq;
    assign kp       = gear ? kp_trk : kp_acq;
    assign step     = 11'd1024 >> ki;
    assign preset_c = (preset > 7'd64) ? 7'd64 : preset;

    // next integral, both directions
    logic [IW:0]   sum_up;
    logic [IW-1:0] acc_up, acc_dn;

    assign sum_up = {1'b0, acc} + (IW + 1)'(step);
    assign acc_up = (sum_up > {1'b0, ACC_HI}) ? ACC_HI : sum_up[IW-1:0];
    assign acc_dn = (acc < ACC_LO + IW'(step)) ? ACC_LO : acc - IW'(step);

    // integer code plus the P term, clamped
    /* verilator lint_off UNUSEDSIGNAL */
    logic [IW-1:0] integ;                       // the integral itself, for benches
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]    code_up, code_dn;
    logic [7:0]    sum_p;
    logic [6:0]    total_up, total_dn;

    assign integ    = acc - EIGHTH;
    assign level    = acc[IW-1:FRAC-2];
    assign code_up  = acc_up[IW-1:FRAC];
    assign code_dn  = acc_dn[IW-1:FRAC];
    assign sum_p    = {1'b0, code_up} + {5'd0, kp};
    assign total_up = (sum_p > 8'(CODE_MAX)) ? 7'(CODE_MAX) : sum_p[6:0];
    assign total_dn = (code_dn < {4'd0, kp}) ? 7'd0 : code_dn - {4'd0, kp};

    // thermometers: the integral's code decoded, then shifted by the P term,
    // which fills ones from below going up and drops bits past either end,
    // the clamp to 0..64 included; no adder sits in front of the fine bits
    logic [63:0] therm_code_up, therm_code_dn, therm_up, therm_dn, therm_preset;
    always_comb begin
        for (int i = 0; i < 64; i++) begin
            therm_code_up[i] = (7'(i) < code_up);
            therm_code_dn[i] = (7'(i) < code_dn);
            therm_preset[i]  = (7'(i) < preset_c);
        end
    end
    assign therm_up = (therm_code_up << kp) | ~({64{1'b1}} << kp);
    assign therm_dn = therm_code_dn >> kp;

    // rails, on the integral alone
    logic rail_up, rail_dn, at_rail_next;
    assign rail_up      = (acc_up == ACC_LO) || (acc_up == ACC_HI);
    assign rail_dn      = (acc_dn == ACC_LO) || (acc_dn == ACC_HI);
    assign at_rail_next = early ? rail_up : rail_dn;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc      <= {preset_c, 3'b001, {(FRAC - 3){1'b0}}};
            fine     <= therm_preset;
            code     <= preset_c;
            frac     <= 2'b00;
            rail_cnt <= '0;
            sat      <= 1'b0;
        end else begin
            acc   <= early ? acc_up : acc_dn;
            fine  <= early ? therm_up : therm_dn;
            code  <= early ? total_up : total_dn;
            frac  <= early ? acc_up[FRAC-1:FRAC-2] : acc_dn[FRAC-1:FRAC-2];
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
