// regs: the register port (control, band override, status, tail table).
//
//   addr  name     access  bits
//   0x0   CTRL     rw      [0] restart: write 1 to search again (reads 0); [1] ovr_en: band override
//   0x1   OVR      rw      [6:0] the override band (taken at the next search in place of the search)
//   0x2   STATUS   r, w1c  [0] locked [1] lol (sticky) [2] fault [3] no_tap [4] end_code
//                          [5] vi_edge (sticky) [6] rail (sticky) [7] nolock; write 1 clears a sticky bit
//   0x3   BAND     r       [6:0] the band in force
//   0x4   COUNT    r       the last tapcount window (255 if above)
//   0x5   STATE    r       [3:0] the sequencer's state
//   0x6   TAIL     r       [4:0] the tail code in force
//   0x7   TT_IDX   rw      [3:0] tail-table entry for TT_DATA
//   0x8   TT_DATA  rw      [4:0] the tail code of entry TT_IDX
//   others         r       0
//
// The tail table has 16 entries indexed by the band's top 4 bits; the tail code is read from it
// combinationally, so a band step moves the tail with it. Its reset values are the tail codes
// whose resonance is nearest 2 f0 at each entry's centre band (8 g + 4, vi = 0.6 V), as
// bench/vco.py writes them (build/vco_tailtable_tt.csv of `python3 -m model.run --corner tt
// --budget --inputs`, tree of 15b4de7+ with the 0.165 nH tail coil, 23 Dec 19:35 UTC).
//
// No register reaches en_bias, en_refs, en_ldo_v, en_ldo_d or anything on the clock's path: the
// logic's clock comes from vdda through refbuf_a and a TSPC /2 with no enable at all (DR-1), and
// restart only moves the sequencer back to the search with the rails left on.
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,            // bit 7 is not used by any register
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       we,
    output logic [7:0] rdata,
    // from the logic
    input  logic       locked,
    input  logic       fault,
    input  logic       no_tap,
    input  logic       end_code,
    input  logic       nolock,
    input  logic       set_lol,     // pulses that set the sticky bits
    input  logic       set_vi_edge,
    input  logic       set_rail,
    input  logic [6:0] band,
    input  logic [8:0] count,
    input  logic [3:0] state,
    // to the logic
    output logic       restart,     // pulse
    output logic       ovr_en,
    output logic [6:0] ovr_code,
    output logic [4:0] tail,
    output logic [7:0] status
);
    // tail codes of entries 15 .. 0
    localparam logic [79:0] TAIL_RESET = {5'd18, 5'd17, 5'd16, 5'd15, 5'd14, 5'd13, 5'd13, 5'd12,
                                          5'd11, 5'd10, 5'd9,  5'd8,  5'd8,  5'd7,  5'd6,  5'd5};
    logic [79:0] table_q;
    logic [3:0]  tt_idx;
    logic        lol_st, vi_edge_st, rail_st;

    assign tail   = table_q[5 * band[6:3] +: 5];
    assign status = {nolock, rail_st, vi_edge_st, end_code, no_tap, fault, lol_st, locked};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart    <= 1'b0;
            ovr_en     <= 1'b0;
            ovr_code   <= 7'd64;
            tt_idx     <= '0;
            table_q    <= TAIL_RESET;
            lol_st     <= 1'b0;
            vi_edge_st <= 1'b0;
            rail_st    <= 1'b0;
        end else begin
            restart <= we && addr == 4'h0 && wdata[0];
            if (we && addr == 4'h0) ovr_en   <= wdata[1];
            if (we && addr == 4'h1) ovr_code <= wdata[6:0];
            if (we && addr == 4'h7) tt_idx   <= wdata[3:0];
            if (we && addr == 4'h8) table_q[5 * tt_idx +: 5] <= wdata[4:0];
            // sticky bits: set wins over a clear in the same cycle
            lol_st     <= set_lol     | (lol_st     & ~(we && addr == 4'h2 && wdata[1]));
            vi_edge_st <= set_vi_edge | (vi_edge_st & ~(we && addr == 4'h2 && wdata[5]));
            rail_st    <= set_rail    | (rail_st    & ~(we && addr == 4'h2 && wdata[6]));
        end
    end

    logic [7:0] count_sat;
    assign count_sat = (count > 9'd255) ? 8'hff : count[7:0];

    always_comb begin
        case (addr)
            4'h0:    rdata = {6'd0, ovr_en, 1'b0};
            4'h1:    rdata = {1'b0, ovr_code};
            4'h2:    rdata = status;
            4'h3:    rdata = {1'b0, band};
            4'h4:    rdata = count_sat;
            4'h5:    rdata = {4'd0, state};
            4'h6:    rdata = {3'd0, tail};
            4'h7:    rdata = {4'd0, tt_idx};
            4'h8:    rdata = {3'd0, table_q[5 * tt_idx +: 5]};
            default: rdata = 8'd0;
        endcase
    end
endmodule
