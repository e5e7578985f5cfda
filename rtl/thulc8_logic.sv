// thulc8_logic: the PLL's control logic, on clk = ref / 2 (125 MHz), which comes from vdda
// through refbuf_a and a TSPC /2 and is never gated (DR-1).
//
// seq (start-up and loop states), search (band and binary search), tapcount (the tap counted in
// its own domain), lockdet (lock and loss of lock), regs (register port, status, tail table).
// Every status input from the analog side is asynchronous and is synchronised here; the tap is
// a clock of its own and only tapcount uses it.
module thulc8_logic (
    input  logic       clk,
    input  logic       rst_n,       // power-on reset from vdda
    input  logic       tap,         // fb / 4 (62.5 MHz at lock), through lvl_up
    input  logic       phase_ok,    // lockwin: UP and DN narrower than ~400 ps
    input  logic       vi_lo,       // viwin: vi < 0.5 V
    input  logic       vi_hi,       // viwin: vi > 0.7 V
    input  logic       pgood_v,
    input  logic       pgood_d,
    input  logic       refs_ready,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [6:0] bank,
    output logic [4:0] tail,
    output logic       en_bias,
    output logic       en_refs,
    output logic       fast,
    output logic       byp,
    output logic       en_ldo_v,
    output logic       en_ldo_d,
    output logic       en_vco,
    output logic       en_cp,
    output logic       hold_vi,
    output logic       locked,
    output logic       lol,
    output logic [7:0] status
);
    logic phase_ok_s, vi_lo_s, vi_hi_s, pgood_v_s, pgood_d_s, refs_ready_s;
    sync2 #(.W(6)) u_sync (
        .clk(clk), .rst_n(rst_n),
        .d({phase_ok, vi_lo, vi_hi, pgood_v, pgood_d, refs_ready}),
        .q({phase_ok_s, vi_lo_s, vi_hi_s, pgood_v_s, pgood_d_s, refs_ready_s}));

    // tapcount and its two users
    logic       tc_start, tc_abort, tc_busy, tc_valid, tc_timeout;
    logic [8:0] tc_count;
    logic       srch_tc_start, ld_tc_start;
    assign tc_start = srch_tc_start | ld_tc_start;   // never both: seq gives it to one at a time

    tapcount u_tapcount (
        .clk(clk), .rst_n(rst_n), .tap(tap), .start(tc_start), .abort(tc_abort),
        .busy(tc_busy), .valid(tc_valid), .timeout(tc_timeout), .count(tc_count));

    logic srch_go, srch_abort, band_load, step_up, step_dn, srch_done, srch_end;
    logic ovr_en, restart;
    logic [6:0] ovr_code;
    search u_search (
        .clk(clk), .rst_n(rst_n), .go(srch_go), .abort(srch_abort | tc_timeout),
        .load(band_load), .load_code(ovr_code), .step_up(step_up), .step_dn(step_dn),
        .tc_valid(tc_valid), .tc_count(tc_count), .tc_start(srch_tc_start),
        /* verilator lint_off PINCONNECTEMPTY */
        .code(bank), .busy(), .done(srch_done), .end_code(srch_end));   // busy: for benches
        /* verilator lint_on PINCONNECTEMPTY */

    logic ld_en, ld_locked, ld_lol, ld_fail;
    logic [8:0] ld_count;
    lockdet u_lockdet (
        .clk(clk), .rst_n(rst_n), .en(ld_en), .phase_ok_s(phase_ok_s),
        .tc_busy(tc_busy), .tc_valid(tc_valid), .tc_count(tc_count), .tc_start(ld_tc_start),
        .locked(ld_locked), .lol(ld_lol), .fail(ld_fail), .last_count(ld_count));

    logic fault, no_tap, nolock, set_lol, set_vi_edge, set_rail;
    logic [3:0] st;
    seq u_seq (
        .clk(clk), .rst_n(rst_n),
        .refs_ready_s(refs_ready_s), .pgood_v_s(pgood_v_s), .pgood_d_s(pgood_d_s),
        .vi_lo_s(vi_lo_s), .vi_hi_s(vi_hi_s),
        .srch_done(srch_done), .srch_end(srch_end), .band(bank), .tc_timeout(tc_timeout),
        .ld_locked(ld_locked), .ld_lol(ld_lol), .ld_fail(ld_fail), .ld_count(ld_count),
        .restart(restart), .ovr_en(ovr_en),
        .en_bias(en_bias), .en_refs(en_refs), .fast(fast), .byp(byp), .en_ldo_v(en_ldo_v),
        .en_ldo_d(en_ldo_d), .en_vco(en_vco), .en_cp(en_cp), .hold_vi(hold_vi),
        .locked(locked), .lol(lol),
        .srch_go(srch_go), .srch_abort(srch_abort), .band_load(band_load), .step_up(step_up),
        .step_dn(step_dn), .ld_en(ld_en), .tc_abort(tc_abort),
        .fault(fault), .no_tap(no_tap), .nolock(nolock), .set_lol(set_lol),
        .set_vi_edge(set_vi_edge), .set_rail(set_rail), .state(st));

    // the last count of either user, for the register port
    logic [8:0] last_count;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        last_count <= '0;
        else if (tc_valid) last_count <= tc_count;
    end

    regs u_regs (
        .clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .locked(locked), .fault(fault), .no_tap(no_tap), .end_code(srch_end), .nolock(nolock),
        .set_lol(set_lol), .set_vi_edge(set_vi_edge), .set_rail(set_rail),
        .band(bank), .count(last_count), .state(st),
        .restart(restart), .ovr_en(ovr_en), .ovr_code(ovr_code), .tail(tail), .status(status));
endmodule
