// seq: the start-up sequencer and the loop's states.
//
//   OFF -> BIAS (en_bias) -> REFS (en_refs, fast high for 1.8 us; en_ldo_v, en_ldo_d 0.5 us into it)
//   -> RAILS (wait for refs_ready, pgood_v and pgood_d, time-out: fault) -> VCO (en_vco) -> GATE
//   (byp opens) ->
//   SEARCH (pumps off, vi held at vmid) -> CLOSE (pumps on, acquire) -> CENTRE / STEP (while viwin
//   says lo or hi, the band moves by one, at most MAX_STEPS) -> LOCKDET -> LOCKED.
//
// The start-up times are those the transistor cold-start bench (bench/decks/coldstart.sp) drives,
// so that its measured ready and settle times hold for this sequencer: from reset's release,
// en_bias at once and fast one cycle later for 1.8 us (the bench raises both at once and holds fast
// 1.75 us), the regulators 0.5 us into the fast pulse (so that the vmid and vbv buffers on vddd and
// the varactor gates settle while the filters are bypassed: fast must outlast the rails' enable by
// 1.25 us), byp open no earlier than 2.0 us (N_BYP cycles at 255 MHz; the bench opens it at 2.0 us,
// 0.25 us after fast ends).
// byp (the VCO's gate-bias bypass) is closed from reset until the search, and again while the
// rails are being restored and in FAULT (the safe state: gates at vbv, vi held, pumps off). A lost rail (pgood or ready low for RAIL_FILT cycles once up) drops
// lock at once, holds vi, and waits for the rails (time-out: fault); with the band known it then
// re-acquires in it. Loss of lock re-acquires in the band (centring, then lock detection) and
// searches again only if the last window's count is more than BAND_TOL from the target. A tap
// that times out, a search that ends at code 0 or 127, rails that do not come, or MAX_TRIES lock
// attempts that fail, end in FAULT (pumps off, vi held) with their status bits; restart (a
// register write) leaves FAULT. If the centring's steps run out with vi still outside the window,
// the band is wrong although the count may say otherwise (vp can hold the frequency with a static
// phase error): search again. Outputs are flip-flops (lol: its flip-flop or lockdet's pulse in
// the cycle locked falls, so that the two never both read 0 across a loss).
module seq #(
    parameter int N_BIAS    = 1,     // fast follows en_bias by a cycle (the bench raises both at once)
    parameter int N_FAST    = 224,   // vrefs bypass pulse: 1.79 us (1.76 at 255 MHz; the bench's 1.75 us)
    parameter int N_LDO     = 63,    // regulators on this far into the fast pulse: 0.5 us
    parameter int T_RAIL    = 1024,  // rails time-out: 8.2 us
    parameter int N_VCO     = 16,    // VCO and divider start: 128 ns
    parameter int N_BYP     = 256,   // byp opens no earlier than this from reset: 2.05 us (2.0 at 255 MHz)
    parameter int N_GATE    = 8,     // after byp opens, before counting: 64 ns
    parameter int N_ACQ     = 128,   // first acquisition before the centring looks at vi: 1 us
    parameter int N_STEP    = 64,    // after a centring step: 0.5 us (1 / omega_z ~ 0.4 us)
    parameter int MAX_STEPS = 4,
    parameter int MAX_TRIES = 3,     // lock windows that fail in the band before nolock
    parameter int MAX_SRCH  = 2,     // searches after the first before nolock
    parameter int TARGET    = 128,
    parameter int BAND_TOL  = 3,     // counts: a band further off than this is the wrong band
    parameter int RAIL_FILT = 4      // cycles a rail must read low to be lost
) (
    input  logic       clk,
    input  logic       rst_n,
    // synchronised status
    input  logic       refs_ready_s,
    input  logic       pgood_v_s,
    input  logic       pgood_d_s,
    input  logic       vi_lo_s,
    input  logic       vi_hi_s,
    // search, tapcount, lockdet
    input  logic       srch_done,
    input  logic       srch_end,
    input  logic [6:0] band,
    input  logic       tc_timeout,
    input  logic       ld_locked,
    input  logic       ld_lol,
    input  logic       ld_fail,
    input  logic [8:0] ld_count,
    // registers
    input  logic       restart,
    input  logic       ovr_en,
    // to the analog blocks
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
    output logic       lol,         // from the cycle locked falls until lock again (or restart)
    // to search, tapcount, lockdet
    output logic       srch_go,
    output logic       srch_abort,
    output logic       band_load,
    output logic       step_up,
    output logic       step_dn,
    output logic       ld_en,
    output logic       tc_abort,
    // status
    output logic       fault,
    output logic       no_tap,
    output logic       nolock,
    output logic       set_lol,
    output logic       set_vi_edge,
    output logic       set_rail,
    output logic [3:0] state
);
    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_REFS, S_RAILS, S_VCO, S_GATE, S_SEARCH, S_CLOSE,
        S_CENTRE, S_STEP, S_LOCKDET, S_LOCKED, S_RAILLOST, S_FAULT
    } state_t;

    state_t st, nx;
    logic [10:0] timer;
    logic [2:0]  steps, tries;
    logic [1:0]  srchs;
    logic [2:0]  bad_c;
    logic        band_known;
    logic        rails_ok, rails_lost, band_wrong, up_rails;

    logic        do_restart;
    logic        lol_q;
    logic [8:0]  since_rst;    // cycles since reset, up to N_BYP - 1
    assign rails_ok   = refs_ready_s && pgood_v_s && pgood_d_s;
    assign do_restart = restart && st != S_OFF && st != S_BIAS && st != S_REFS;
    assign rails_lost = (bad_c == 3'(RAIL_FILT));
    assign band_wrong = (ld_count > 9'(TARGET + BAND_TOL)) || (ld_count < 9'(TARGET - BAND_TOL));
    // the states in which the rails are up and watched
    assign up_rails   = !early(st) && st != S_RAILLOST && st != S_FAULT;
    // the regulators: from N_LDO cycles into REFS on (timer counts REFS's cycles)
    logic ldo_on;
    assign ldo_on     = (nx != S_OFF) && (nx != S_BIAS) &&
                        (nx != S_REFS || (st == S_REFS && timer >= 11'(N_LDO - 1)));

    // before the rails are up: reset, bias, references, waiting for the rails
    function automatic logic early(input state_t s);
        early = (s == S_OFF) || (s == S_BIAS) || (s == S_REFS) || (s == S_RAILS);
    endfunction

    // the loop is closed: pumps on, vi free
    function automatic logic closed(input state_t s);
        closed = (s == S_CLOSE) || (s == S_CENTRE) || (s == S_STEP) || (s == S_LOCKDET) ||
                 (s == S_LOCKED);
    endfunction

    // which user owns tapcount: 1 the search, 2 lock detection, 0 none
    function automatic logic [1:0] owner(input state_t s);
        owner = (s == S_SEARCH) ? 2'd1 : (s == S_LOCKDET || s == S_LOCKED) ? 2'd2 : 2'd0;
    endfunction

    // ---- next state
    always_comb begin
        nx = st;
        if (do_restart) begin
            if (rails_ok) nx = S_VCO; else nx = S_RAILS;
        end else if (up_rails && rails_lost) begin
            nx = S_RAILLOST;
        end else begin
            case (st)
                S_OFF:      nx = S_BIAS;
                S_BIAS:     if (timer == 11'(N_BIAS - 1)) nx = S_REFS;
                S_REFS:     if (timer == 11'(N_FAST - 1)) nx = S_RAILS;
                S_RAILS:    if (rails_ok) nx = S_VCO;
                            else if (timer == 11'(T_RAIL - 1)) nx = S_FAULT;
                S_VCO:      if (timer >= 11'(N_VCO - 1) && since_rst == 9'(N_BYP - 1)) nx = S_GATE;
                S_GATE:     if (timer == 11'(N_GATE - 1)) begin
                                if (band_known || ovr_en) nx = S_CLOSE; else nx = S_SEARCH;
                            end
                S_SEARCH:   if (tc_timeout) nx = S_FAULT;
                            else if (srch_done) begin
                                if (srch_end) nx = S_FAULT; else nx = S_CLOSE;
                            end
                S_CLOSE:    if (timer == 11'(N_ACQ - 1)) nx = S_CENTRE;
                S_CENTRE:   if ((vi_lo_s && steps != 3'(MAX_STEPS) && band != 7'd127) ||
                                (vi_hi_s && !vi_lo_s && steps != 3'(MAX_STEPS) && band != 7'd0))
                                nx = S_STEP;
                            else if (vi_lo_s || vi_hi_s) begin
                                // the steps ran out with vi still outside 0.5..0.7 V: the band is wrong
                                if (srchs == 2'(MAX_SRCH)) nx = S_FAULT; else nx = S_SEARCH;
                            end else nx = S_LOCKDET;
                S_STEP:     if (timer == 11'(N_STEP - 1)) nx = S_CENTRE;
                S_LOCKDET:  if (tc_timeout) nx = S_FAULT;
                            else if (ld_locked) nx = S_LOCKED;
                            else if (ld_fail) begin
                                if (band_wrong) begin
                                    if (srchs == 2'(MAX_SRCH)) nx = S_FAULT; else nx = S_SEARCH;
                                end else begin
                                    if (tries == 3'(MAX_TRIES - 1)) nx = S_FAULT; else nx = S_CENTRE;
                                end
                            end
                S_LOCKED:   if (tc_timeout) nx = S_FAULT;
                            else if (ld_lol) begin
                                if (band_wrong) nx = S_SEARCH; else nx = S_CENTRE;
                            end
                S_RAILLOST: if (rails_ok) nx = S_VCO;
                            else if (timer == 11'(T_RAIL - 1)) nx = S_FAULT;
                default:    nx = st;    // S_FAULT: until restart or reset
            endcase
        end
    end

    // ---- state, counters and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_OFF;
            timer       <= '0;
            since_rst   <= '0;
            steps       <= '0;
            tries       <= '0;
            srchs       <= '0;
            bad_c       <= '0;
            band_known  <= 1'b0;
            en_bias     <= 1'b0;
            en_refs     <= 1'b0;
            fast        <= 1'b0;
            byp         <= 1'b1;
            en_ldo_v    <= 1'b0;
            en_ldo_d    <= 1'b0;
            en_vco      <= 1'b0;
            en_cp       <= 1'b0;
            hold_vi     <= 1'b1;
            ld_en       <= 1'b0;
            lol_q       <= 1'b0;
            srch_go     <= 1'b0;
            srch_abort  <= 1'b0;
            band_load   <= 1'b0;
            step_up     <= 1'b0;
            step_dn     <= 1'b0;
            tc_abort    <= 1'b0;
            fault       <= 1'b0;
            no_tap      <= 1'b0;
            nolock      <= 1'b0;
            set_lol     <= 1'b0;
            set_vi_edge <= 1'b0;
            set_rail    <= 1'b0;
        end else begin
            st    <= nx;
            timer <= (nx != st) ? '0 : timer + 1'b1;
            if (since_rst != 9'(N_BYP - 1)) since_rst <= since_rst + 1'b1;
            bad_c <= (!up_rails || rails_ok) ? '0 : (rails_lost ? bad_c : bad_c + 1'b1);

            // pulses
            srch_go     <= (nx == S_SEARCH) && (st != S_SEARCH);
            srch_abort  <= (st == S_SEARCH) && (nx != S_SEARCH) && !srch_done;
            band_load   <= (st == S_GATE) && (nx == S_CLOSE) && !band_known;
            step_up     <= (st == S_CENTRE) && (nx == S_STEP) && vi_lo_s;
            step_dn     <= (st == S_CENTRE) && (nx == S_STEP) && !vi_lo_s;
            tc_abort    <= owner(nx) != owner(st);
            set_lol     <= ((st == S_LOCKED) && ld_lol) || ((st == S_LOCKED) && nx == S_RAILLOST);
            set_rail    <= (nx == S_RAILLOST && st != S_RAILLOST) || (st == S_RAILS && nx == S_FAULT);
            set_vi_edge <= ((st == S_CENTRE) && (nx != S_STEP) && (vi_lo_s || vi_hi_s)) ||
                           ((st == S_LOCKED) && (vi_lo_s || vi_hi_s));

            // counters of the centring and of lock attempts
            if (st == S_CENTRE && nx == S_STEP)          steps <= steps + 1'b1;
            else if (nx == S_CLOSE || st == S_LOCKDET && nx == S_CENTRE || st == S_LOCKED)
                                                        steps <= '0;
            if (st == S_LOCKDET && ld_fail && !band_wrong) tries <= tries + 1'b1;
            else if (nx == S_LOCKED || nx == S_SEARCH || do_restart) tries <= '0;
            if (do_restart || nx == S_LOCKED)           srchs <= '0;
            else if (st != S_SEARCH && nx == S_SEARCH && band_known) srchs <= srchs + 1'b1;
            if (srch_done && !srch_end)                 band_known <= 1'b1;
            else if (band_load)                         band_known <= 1'b1;
            else if (do_restart)                        band_known <= 1'b0;

            // fault causes (cleared by restart)
            if (do_restart) begin
                no_tap <= 1'b0;
                nolock <= 1'b0;
            end else begin
                if (tc_timeout && nx == S_FAULT)                   no_tap <= 1'b1;
                if ((st == S_LOCKDET || st == S_CENTRE) && nx == S_FAULT) nolock <= 1'b1;
            end

            // levels to the analog blocks, from the next state
            en_bias  <= (nx != S_OFF);
            en_refs  <= (nx != S_OFF) && (nx != S_BIAS);
            en_ldo_v <= ldo_on;
            en_ldo_d <= ldo_on;
            fast     <= (nx == S_REFS);
            en_vco   <= !early(nx);
            byp      <= early(nx) || (nx == S_VCO) || (nx == S_RAILLOST) || (nx == S_FAULT);
            en_cp    <= closed(nx);
            hold_vi  <= !closed(nx);
            ld_en    <= (nx == S_LOCKDET) || (nx == S_LOCKED);
            fault    <= (nx == S_FAULT);
            if (nx == S_LOCKED && st != S_LOCKED)                 lol_q <= 1'b0;
            else if (do_restart)                                  lol_q <= 1'b0;
            else if (set_lol_now(st, nx, ld_lol))                 lol_q <= 1'b1;
        end
    end

    function automatic logic set_lol_now(input state_t s, input state_t n, input logic l);
        set_lol_now = (s == S_LOCKED) && (l || n == S_RAILLOST);
    endfunction

    assign locked = ld_locked && ld_en;
    assign lol    = lol_q || (ld_lol && st == S_LOCKED);
    assign state  = st;
endmodule
