// Proportional-integral loop filter of the Roatix bang-bang PLL, clocked by the
// 125 MHz reference. Each cycle the integral (6.10 fixed point) moves by 2^-ki LSB
// towards the decision and saturates at 0 and 64.0, and sat rises after 16 cycles
// of the integral at a rail. The DCO sees it rounded to a quarter LSB: the integer
// part on the thermometer (plus, in acquisition, a proportional term of kp LSB)
// and the two fractional bits on the half and quarter varactor units. The reset is
// synchronous and loads preset plus preset_frac quarters, so a controller can also
// reload the integral for one cycle (a band walk, or the calm mean at the gear shift).

module dlf (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,     // 1: fb early, DCO fast; raises the integral
    input  logic        gear,      // 0 acquisition, 1 tracking
    input  logic [6:0]  preset,    // above 64 reads 64
    input  logic [1:0]  preset_frac,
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

    // Both outcomes of the decision are computed from the registered state,
    // thermometers included, and early only selects between them in front of
    // the flops, because it arrives half a cycle before the edge and its cone
    // must stay shallow. The step is a power of two, so the integer
    // part moves by at most one: its carry and borrow come from the fraction's
    // bits at and above the step, and the four candidate totals with the P
    // term are formed from the register in parallel with them.

    // gains of the current gear
    logic [3:0]    ki;
    logic [2:0]    kp;
    logic [10:0]   step;
    logic [9:0]    below;                       // fraction bits below the step
    logic          moves;
    logic [6:0]    preset_c;
    logic [1:0]    preset_fc;

    assign ki       = gear ? ki_trk : ki_acq;
    assign kp       = gear ? kp_trk : kp_acq;
    assign step     = 11'd1024 >> ki;
    assign below    = step[9:0] - 10'd1;
    assign moves    = step != 11'd0;
    assign preset_c = (preset > 7'd64) ? 7'd64 : preset;
    assign preset_fc = (preset >= 7'd64) ? 2'b00 : preset_frac;

    // integer part and fraction, each way
    logic [6:0]    whole, whole_inc, whole_dec;
    logic [9:0]    part, part_up, part_dn;
    logic          carry, borrow;

    assign whole     = acc[IW-1:FRAC];
    assign part      = acc[FRAC-1:0];
    assign whole_inc = whole + 7'd1;
    assign whole_dec = whole - 7'd1;
    assign part_up   = part + step[9:0];
    assign part_dn   = part - step[9:0];
    assign carry     = step[10] || (moves && (&(part | below)));
    assign borrow    = step[10] || (moves && !(|(part & ~below)));

    // next integral, clamped to the rails
    logic [IW-1:0] sum_up, sum_dn, acc_up, acc_dn;
    logic          clamp_up, clamp_dn;

    assign sum_up   = {carry ? whole_inc : whole, part_up};
    assign sum_dn   = {borrow ? whole_dec : whole, part_dn};
    assign clamp_up = sum_up > ACC_HI;
    assign clamp_dn = (borrow && whole == 7'd0) || sum_dn < ACC_LO;
    assign acc_up   = clamp_up ? ACC_HI : sum_up;
    assign acc_dn   = clamp_dn ? ACC_LO : sum_dn;

    // totals with the P term, clamped to 0..64, for each integer part
    /* verilator lint_off UNUSEDSIGNAL */
    logic [IW-1:0] integ;                       // the integral itself, for benches
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]    sum_p0, sum_p1;
    logic [6:0]    up_stay, up_carry, dn_stay, dn_borrow, total_up, total_dn;

    assign integ     = acc - EIGHTH;
    assign level     = acc[IW-1:FRAC-2];
    assign sum_p0    = {1'b0, whole} + {5'd0, kp};
    assign sum_p1    = {1'b0, whole} + {5'd0, kp} + 8'd1;
    assign up_stay   = (sum_p0 > 8'(CODE_MAX)) ? 7'(CODE_MAX) : sum_p0[6:0];
    assign up_carry  = (sum_p1 > 8'(CODE_MAX)) ? 7'(CODE_MAX) : sum_p1[6:0];
    assign dn_stay   = (whole < {4'd0, kp}) ? 7'd0 : whole - {4'd0, kp};
    assign dn_borrow = (whole < {4'd0, kp} + 7'd1) ? 7'd0 : whole - {4'd0, kp} - 7'd1;
    assign total_up  = clamp_up ? 7'(CODE_MAX) : (carry ? up_carry : up_stay);
    assign total_dn  = clamp_dn ? 7'd0 : (borrow ? dn_borrow : dn_stay);

    // next code each way, the preset on reset, and their thermometers
    logic [6:0]  next_up, next_dn, code_next;
    logic [63:0] therm_up, therm_dn, therm_next;

    assign next_up = rst_n ? total_up : preset_c;
    assign next_dn = rst_n ? total_dn : preset_c;
    always_comb
        for (int i = 0; i < 64; i++) begin
            therm_up[i] = (7'(i) < next_up);
            therm_dn[i] = (7'(i) < next_dn);
        end
    assign code_next  = early ? next_up : next_dn;
    assign therm_next = early ? therm_up : therm_dn;

    // rails, on the integral alone
    logic rail_up, rail_dn, at_rail_next;
    assign rail_up      = (acc_up == ACC_LO) || (acc_up == ACC_HI);
    assign rail_dn      = (acc_dn == ACC_LO) || (acc_dn == ACC_HI);
    assign at_rail_next = early ? rail_up : rail_dn;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc      <= {preset_c, preset_fc, 1'b1, {(FRAC - 3){1'b0}}};
            fine     <= therm_next;
            code     <= code_next;
            frac     <= preset_fc;
            rail_cnt <= '0;
            sat      <= 1'b0;
        end else begin
            acc   <= early ? acc_up : acc_dn;
            fine  <= therm_next;
            code  <= code_next;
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
