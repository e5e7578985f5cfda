`timescale 1ps/1fs
// tb_logic: the self-checking bench of thulc8_logic in its closed loop of real-number models.
//
//   vvp build/logic/tb_logic.vvp +params=tb/typ.params +case=cold +fref_mhz=250 [+lock_limit_us=30]
//
// The chip as the logic sees it, as the transistor cold-start bench (bench/decks/coldstart.sp)
// drives it: vdda ramps from 0 at t = 0 over 1 us; clk (ref / 2 through refbuf_a and a TSPC /2 on
// vdda) runs from 0.5 us; the power-on reset releases the logic at 1.0 us. refs_ready (with
// en_refs), pgood_v and pgood_d (with the regulators, and with them vddv and vddd) rise once enabled
// and not before ready_us from vdda's start, the time that bench measures with the enables at its
// times: this bench checks that the logic's enables come no later than those (EN_*_US) and that
// byp opens no earlier than search_start_us. The loop is loop_rn.
// Cases (+case=):
//   cold       cold start from all rails off at +fref_mhz (DR-1: clk runs from vdda alone)
//   range      a reference the bank cannot reach: a fault with end_code, never locked
//   drift      cold start at -40 C, then -40 -> 125 -> -40 C with the fitted drift: lock held,
//              vi within 0.3..0.9 V (DR-5, second review case 2); +t_start_c=125 the other way
//   rail_dead  vddd never comes up: a rail fault after the time-out, never locked
//   tap_absent no tap from the start: no_tap fault after two windows, never locked
//   tap_lost   the tap dies while locked: locked falls, no_tap fault
//   tap_half   the tap at half rate: a fault, never locked
//   ref_step   the reference's edges move 1 ns at once: lock held, no lol
//   vddd_lost  vddd off for 3 us while locked: locked falls at once, lol and rail set, re-lock in
//              the band without a new search (DR-10)
//   ref_hits   the reference's phase jumps 2 ns and back every 100 ns for 6 us while locked: lol,
//              re-acquisition in the band (no search), lock again
//   ref_jump   the reference moves +fref_mhz -> +fref2_mhz while locked: lol, a new search (at
//              once if the count says the band is wrong, else after the centring runs out), lock
//   regs       register writes: no write turns off a rail; tail table; band override
// Checks always on: no unknown output after reset, and while locked: vi in 0.3..0.9 V, the edge
// error within 400 ps, no cycle slip, exactly 32 VCO cycles a reference cycle on average, a band
// that reaches 32 f_ref within vi 0.3..0.9 V, the tail code of the band's table entry.
// It prints "name = value" figures, FAIL lines, and last "failures = N"; ERROR for a bench that
// cannot run (a parameter missing, an unknown case).
module tb_logic;
    // ---- parameters of the run
    string  params_file, case_name;
    real    fref_mhz, lock_limit_us;
    real    ready_us, search_start_us;
    integer failures;
    integer nkeys;

    // ---- the chip's signals
    logic       ref_clk = 0, clk = 0, rst_n;
    logic       vdda_ok = 0;
    logic       vddd_kill = 0;          // the case takes vddd away
    logic       rails_up = 0;
    logic       refs_ready, pgood_v, pgood_d, vddd_ok, vddv_ok;
    logic [1:0] tap_mode = 2'd0;
    logic [3:0] addr = 0;
    logic [7:0] wdata = 0;
    logic       we = 0;
    wire  [7:0] rdata, status;
    wire  [6:0] bank;
    wire  [4:0] tail;
    wire        en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco, en_cp, hold_vi;
    wire        locked, lol, fb, tap, phase_ok, vi_lo, vi_hi;

    assign pgood_v    = rails_up;
    assign pgood_d    = rails_up && !vddd_kill;
    assign vddd_ok    = pgood_d;
    assign vddv_ok    = rails_up;

    thulc8_logic dut (
        .clk(clk), .rst_n(rst_n), .tap(tap), .phase_ok(phase_ok), .vi_lo(vi_lo), .vi_hi(vi_hi),
        .pgood_v(pgood_v), .pgood_d(pgood_d), .refs_ready(refs_ready),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bank(bank), .tail(tail), .en_bias(en_bias), .en_refs(en_refs), .fast(fast), .byp(byp),
        .en_ldo_v(en_ldo_v), .en_ldo_d(en_ldo_d), .en_vco(en_vco), .en_cp(en_cp),
        .hold_vi(hold_vi), .locked(locked), .lol(lol), .status(status));

    loop_rn u_loop (
        .ref_clk(ref_clk), .bank(bank), .en_vco(en_vco), .vddv_ok(vddv_ok), .en_cp(en_cp),
        .hold_vi(hold_vi), .vddd_ok(vddd_ok), .tap_mode(tap_mode),
        .fb(fb), .tap(tap), .phase_ok(phase_ok), .vi_lo(vi_lo), .vi_hi(vi_hi));

    // ---- checks
    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s t=%0.3f us: %s", case_name, $realtime * 1e-6, what);
    endtask

    task automatic check(input logic ok, input string what);
        if (!ok) fail(what);
    endtask

    task automatic error(input string what);
        $display("ERROR %s", what);
        $finish(1);
    endtask

    // ---- parameter file: "key value" lines, # comments
    task automatic set_param(input string key, input real v);
        integer k, b;
        nkeys = nkeys + 1;
        if      (key == "a_03") u_loop.u_vco.a[0] = v;
        else if (key == "a_06") u_loop.u_vco.a[1] = v;
        else if (key == "a_09") u_loop.u_vco.a[2] = v;
        else if (key == "q_03") u_loop.u_vco.q[0] = v;
        else if (key == "q_06") u_loop.u_vco.q[1] = v;
        else if (key == "q_09") u_loop.u_vco.q[2] = v;
        else if (key.len() == 5 && key[0] == "w" && key[2] == "_") begin
            b = key[1] - "0";
            k = (key.substr(3, 4) == "03") ? 0 : (key.substr(3, 4) == "06") ? 1 :
                (key.substr(3, 4) == "09") ? 2 : -1;
            if (b < 0 || b > 6 || k < 0) error({"parameter file: unknown key ", key});
            u_loop.u_vco.w[k * 7 + b] = v;
        end
        else if (key == "kp_hz_per_v")     u_loop.u_vco.kp_hz_per_v = v;
        else if (key == "drift_ppm_per_k") u_loop.u_vco.drift_ppm_per_k = v;
        else if (key == "t_fit_c")         u_loop.u_vco.t_fit_c = v;
        else if (key == "ip_a")            u_loop.u_pump.ip_a = v;
        else if (key == "rp_ohm")          u_loop.u_pump.rp_ohm = v;
        else if (key == "cr_f")            u_loop.u_pump.cr_f = v;
        else if (key == "ii_a")            u_loop.u_pump.ii_a = v;
        else if (key == "cint_f")          u_loop.u_pump.cint_f = v;
        else if (key == "ready_us")        ready_us = v;
        else if (key == "search_start_us") search_start_us = v;
        else error({"parameter file: unknown key ", key});
    endtask

    logic have_drift = 0;
    task automatic read_params();
        integer fd, n;
        string line, key;
        real v;
        fd = $fopen(params_file, "r");
        if (fd == 0) error({"cannot open ", params_file});
        while (!$feof(fd)) begin
            n = $fgets(line, fd);
            if (n > 0 && line.len() > 1 && line[0] != "#") begin
                n = $sscanf(line, "%s %g", key, v);
                if (n != 2) error({"parameter file: unreadable line: ", line});
                if (key == "drift_ppm_per_k") have_drift = 1;
                set_param(key, v);
            end
        end
        $fclose(fd);
        // 3 x (a, q, 7 w) + kp, t_fit, ip, rp, cr, ii, cint, ready, search_start (+ drift)
        if (nkeys != 27 + 9 + have_drift) begin
            $display("ERROR parameter file %s: %0d keys, need %0d", params_file, nkeys, 36 + have_drift);
            $finish(1);
        end
        if (!have_drift) u_loop.u_vco.drift_ppm_per_k = 0.0;
    endtask

    // ---- the reference: edges at planned times; a step moves every later edge
    real t_edge_ps, step_ps;
    initial begin
        step_ps = 0.0;
        t_edge_ps = 0.0;
        #1;
        forever begin
            t_edge_ps = t_edge_ps + 0.5e6 / fref_mhz + step_ps;
            step_ps = 0.0;
            #(t_edge_ps - $realtime);
            ref_clk = ~ref_clk;
        end
    end

    // clk = ref / 2 from vdda alone (refbuf_a and a TSPC /2 on vdda, ~100 ps)
    always @(posedge ref_clk) if (vdda_ok) clk <= #100 ~clk;

    // vdda: clk runs from 0.5 us (half the supply); power-on reset released at 1.0 us
    localparam real POR_US = 1.0;
    initial begin
        rst_n = 1'b0;                 // at time 0: an edge that resets every flip-flop
        #(0.5e6) vdda_ok = 1;
        #(POR_US * 1e6 - 0.5e6) rst_n = 1;
    end

    // the cold-start bench's enables (from vdda's start, at 250 MHz): with a reference in 245..255
    // MHz the logic's may come earlier, not later, and fast may not be shorter
    localparam real EN_BIAS_US = 1.0, EN_FAST_US = 1.0, EN_LDO_US = 1.5, FAST_END_US = 2.75;
    localparam real LATE_US = 0.05;
    function automatic logic in_range();
        in_range = (fref_mhz >= 245.0) && (fref_mhz <= 255.0);
    endfunction
    always @(posedge en_bias) if (in_range())
        check($realtime * 1e-6 <= EN_BIAS_US + LATE_US, "en_bias later than the cold-start bench's");
    always @(posedge fast) if (in_range())
        check($realtime * 1e-6 <= EN_FAST_US + LATE_US, "fast later than the cold-start bench's");
    always @(posedge en_ldo_v) if (in_range())
        check($realtime * 1e-6 <= EN_LDO_US + LATE_US, "en_ldo_v later than the cold-start bench's");
    always @(negedge fast) if (rst_n && in_range())
        check($realtime * 1e-6 >= FAST_END_US - LATE_US, "fast shorter than the cold-start bench's");

    // the rails: ready once enabled and not before ready_us
    logic ready_time = 0;
    initial begin
        #1;
        #(ready_us * 1e6 - 1) ready_time = 1;
    end
    always @* rails_up = en_refs && en_ldo_v && en_ldo_d && ready_time;
    assign refs_ready = en_refs && ready_time;

    // ---- monitors
    real    t_lock, t_unlock, t_grace, vi_min, vi_max;
    integer nlock, nlol, slips0, nclk;
    logic   was_locked = 0, xseen = 0, dr1_done = 0, byp_done = 0, tail_written = 0;
    real    cyc0;
    integer ncyc;
    // the tail table's reset values, as rtl/regs.sv holds them
    wire [79:0] TAIL_RESET = dut.u_regs.TAIL_RESET;
    initial begin
        failures = 0; nkeys = 0; nlock = 0; nlol = 0; t_lock = -1; t_unlock = -1; t_grace = 0;
        vi_min = 9; vi_max = -9; nclk = 0; slips0 = 0; cyc0 = 0; ncyc = 0;
    end

    always @(posedge clk) nclk = nclk + 1;

    // no unknown output once reset has been applied (checked on every clk edge)
    always @(posedge clk) if (rst_n && !xseen) begin
        // (a reduction: Icarus 13's $isunknown misreads concatenations wider than 32 bits)
        if ((^{rdata, bank, tail, en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco,
               en_cp, hold_vi, locked, lol, status}) === 1'bx) begin
            xseen = 1;
            fail($sformatf("an output is unknown (x or z): rdata %b bank %b tail %b en %b locked %b lol %b status %b",
                           rdata, bank, tail, {en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco,
                           en_cp, hold_vi}, locked, lol, status));
        end
    end

    // DR-1: the logic enables vddd's regulator while vddd is still off, so it ran without it
    always @(posedge en_ldo_d) if (!dr1_done) begin
        dr1_done = 1;
        check(!vddd_ok && nclk > 8, "DR-1: en_ldo_d must rise with clk running and vddd still off");
    end

    // fast: one pulse at start-up, over before the search
    real t_fast_rise = -1, t_fast_fall = -1;
    always @(posedge fast) if (rst_n) begin
        if (t_fast_rise >= 0) fail("fast pulsed a second time");
        t_fast_rise = $realtime * 1e-6;
    end
    always @(negedge fast) if (rst_n) t_fast_fall = $realtime * 1e-6;

    // the search starts (byp opens) only once the varactor gates have settled, after fast
    always @(negedge byp) if (!byp_done && rst_n) begin
        byp_done = 1;
        // (the cold-start bench's times hold for a reference in 245..255 MHz)
        check($realtime >= search_start_us * 1e6 || !in_range(), "byp opened before search_start_us (gates not settled)");
        check(t_fast_rise >= 0 && t_fast_fall > t_fast_rise && (t_fast_fall - t_fast_rise >= 0.95 || !in_range()),
              "no fast pulse of 1 us before byp opened");
        $display("byp_open_us = %0.4f", $realtime * 1e-6);
    end

    // while the search counts, vi is held at vmid and the pumps are off; byp stays open
    logic hold_seen = 0;
    always @(posedge clk) if (rst_n && dut.u_search.busy === 1'b1 && !hold_seen) begin
        if (hold_vi !== 1'b1 || en_cp !== 1'b0 || byp !== 1'b0) begin
            hold_seen = 1;
            fail("the search counts with vi free, the pumps on or byp closed");
        end
    end

    always @(posedge locked) begin
        nlock = nlock + 1;
        if (t_lock < 0) t_lock = $realtime * 1e-6;
        slips0 = u_loop.u_pfd.slips;
        cyc0 = u_loop.cycles_now();
        ncyc = 0;
    end
    always @(negedge locked) if (rst_n) t_unlock = $realtime * 1e-6;
    always @(posedge lol) nlol = nlol + 1;

    // while locked: vi, edge error, slips, 32 cycles a reference cycle, band reach, tail code.
    // Each kind of miss counts once a lock (seen[k]); none is judged in a case's grace period.
    logic [6:0] seen = 0;
    task automatic miss(input integer k, input string what);
        if (!seen[k]) fail(what);
        seen[k] = 1;
    endtask
    always @(posedge locked) seen = 0;

    always @(posedge ref_clk) begin
        if (locked === 1'b1) begin
            real vi, fr, flo, fhi, dr, e;
            vi = u_loop.u_pump.vi;
            if (vi < vi_min) vi_min = vi;
            if (vi > vi_max) vi_max = vi;
            ncyc = ncyc + 1;
            if ($realtime * 1e-6 < t_grace) begin
                slips0 = u_loop.u_pfd.slips;
                cyc0   = u_loop.cycles_now();
                ncyc   = 0;
            end else begin
                e = u_loop.u_pfd.e_last;
                if (vi < 0.3 || vi > 0.9) miss(0, $sformatf("locked with vi = %0.3f V outside 0.3..0.9 V", vi));
                if (e > 400e-12 || e < -400e-12) miss(1, $sformatf("locked with edge error %0.0f ps", e * 1e12));
                if (u_loop.u_pfd.slips != slips0) miss(2, "cycle slip while locked");
                if (ncyc == 256) begin
                    if ((u_loop.cycles_now() - cyc0) < 32 * 256 - 1.0 || (u_loop.cycles_now() - cyc0) > 32 * 256 + 1.0)
                        miss(3, $sformatf("locked but %0.2f VCO cycles in 256 reference cycles (8192)",
                                          u_loop.cycles_now() - cyc0));
                    cyc0 = u_loop.cycles_now();
                    ncyc = 0;
                end
                fr  = 32.0 * fref_mhz * 1e6;
                dr  = 1.0 + 1e-6 * u_loop.u_vco.drift_ppm_per_k * (u_loop.temp_c - u_loop.u_vco.t_fit_c);
                flo = u_loop.u_vco.f_bank(bank, 0.3) * dr;
                fhi = u_loop.u_vco.f_bank(bank, 0.9) * dr;
                if (fr < flo || fr > fhi) miss(4, $sformatf("locked in band %0d, which spans %0.4f..%0.4f GHz, not %0.4f",
                                                            bank, flo * 1e-9, fhi * 1e-9, fr * 1e-9));
                if (!tail_written && tail !== TAIL_RESET[5 * bank[6:3] +: 5])
                    miss(5, $sformatf("tail %0d is not table entry %0d", tail, bank[6:3]));
            end
        end
    end

    // searches started (the search's busy rising)
    integer search_seen = 0;
    always @(posedge dut.u_search.busy) search_seen = search_seen + 1;

    // ---- register port (written on the falling edge, taken on the next rising edge)
    task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk); addr = a; wdata = d; we = 1;
        @(negedge clk); we = 0;
    endtask
    task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
        @(negedge clk); addr = a; #1; d = rdata;
    endtask

    task automatic wait_us(input real us);
        #(us * 1e6);
    endtask

    // wait for locked up to max_us from now; true if it came
    task automatic wait_lock(input real max_us, output logic ok);
        real t_end;
        t_end = $realtime + max_us * 1e6;
        while (locked !== 1'b1 && $realtime < t_end) #(1000);
        ok = (locked === 1'b1);
    endtask

    function automatic real now_us();
        now_us = $realtime * 1e-6;
    endfunction

    // ---- the cases
    task automatic cold_start(output logic ok);
        wait_lock(60.0, ok);
        check(ok, "no lock within 60 us of a cold start");
        if (ok) begin
            $display("lock_us = %0.4f", t_lock);
            $display("lock_band = %0d", bank);
            if (lock_limit_us > 0) check(t_lock <= lock_limit_us,
                                         $sformatf("lock at %0.2f us, over %0.1f us", t_lock, lock_limit_us));
        end
    endtask

    task automatic hold_lock(input real us);
        integer l0;
        l0 = nlol;
        wait_us(us);
        check(locked === 1'b1, "lock not held");
        check(nlol == l0, "lol while it should hold");
    endtask

    task automatic never_locked_fault(input real us, input string why);
        wait_us(us);
        check(nlock == 0, {"locked although ", why});
        check(status[2] === 1'b1, {"no fault status although ", why});
        check(byp === 1'b1 && hold_vi === 1'b1 && en_cp === 1'b0, "fault not held safe (byp, hold_vi, en_cp)");
        $display("status = %0d", status);
    endtask

    task automatic run_case();
        logic ok;
        logic [7:0] d;
        integer b0, k;
        real t0, t_ok, e;
        if (case_name == "cold") begin
            cold_start(ok);
            if (ok) hold_lock(10.0);
            check(status[7:2] == 6'd0, $sformatf("status %b at the end (a clean lock sets no fault bit)", status));
        end else if (case_name == "range") begin
            never_locked_fault(60.0, "the reference is out of the bank's range");
            check(status[4] === 1'b1, "end_code not set");
        end else if (case_name == "drift") begin
            // from t_start (-40 C, or 125 C) to the other end and back, 0.165 K every 40 ns
            // (40 us a ramp: slow to the loop, whose integral path settles in ~2 us)
            if (!have_drift) error("case drift needs drift_ppm_per_k in the parameter file");
            if (!$value$plusargs("t_start_c=%g", t0)) t0 = -40.0;
            e = (t0 < 0.0) ? 0.165 : -0.165;
            u_loop.temp_c = t0;
            cold_start(ok);
            if (ok) begin
                wait_us(5.0);
                for (k = 0; k < 1000; k = k + 1) begin u_loop.temp_c = t0 + e * (k + 1); #(0.04e6); end
                wait_us(10.0);
                for (k = 0; k < 1000; k = k + 1) begin u_loop.temp_c = t0 + e * (999 - k); #(0.04e6); end
                hold_lock(10.0);
                check(nlock == 1, "lock lost during the temperature cycle");
                $display("vi_min_v = %0.4f", vi_min);
                $display("vi_max_v = %0.4f", vi_max);
            end
        end else if (case_name == "rail_dead") begin
            // vddd's regulator never comes up: a rail fault after the time-out, never locked
            vddd_kill = 1;
            never_locked_fault(15.0, "vddd never came up");
            check(status[6] === 1'b1, "rail status not set");
        end else if (case_name == "tap_absent") begin
            tap_mode = 2'd1;
            never_locked_fault(40.0, "there is no tap");
            check(status[3] === 1'b1, "no_tap not set");
        end else if (case_name == "tap_half") begin
            tap_mode = 2'd2;
            never_locked_fault(60.0, "the tap runs at half rate");
            // it reads as a VCO at half its frequency: the search ends at code 0
            check(status[4] === 1'b1 && bank === 7'd0, "the search did not end at code 0 with end_code");
        end else if (case_name == "tap_lost") begin
            cold_start(ok);
            if (ok) begin
                wait_us(3.0);
                t0 = now_us();
                tap_mode = 2'd1;
                wait_us(10.0);
                check(locked === 1'b0, "still locked 10 us after the tap died");
                check(status[2] === 1'b1 && status[3] === 1'b1, "no fault with no_tap after the tap died");
                if (t_unlock > t0) $display("unlock_us = %0.4f", t_unlock - t0);
                check(t_unlock > t0 && t_unlock - t0 <= 6.5, "locked did not fall within two windows of the tap dying");
            end
        end else if (case_name == "ref_step") begin
            cold_start(ok);
            if (ok) begin
                wait_us(3.0);
                t0 = now_us();
                t_grace = t0 + 2.0;
                step_ps = 1000.0;
                t_ok = -1;
                // time until the edge error stays within 400 ps (watched for 2 us)
                while (now_us() < t0 + 2.0) begin
                    @(posedge ref_clk);
                    e = u_loop.u_pfd.e_last;
                    if (e > 400e-12 || e < -400e-12) t_ok = -1;
                    else if (t_ok < 0) t_ok = now_us();
                end
                check(t_ok > 0, "edge error not back within 400 ps 2 us after a 1 ns step");
                if (t_ok > 0) $display("settle_ns = %0.1f", (t_ok - t0) * 1e3);
                hold_lock(10.0);
            end
        end else if (case_name == "vddd_lost") begin
            cold_start(ok);
            if (ok) begin
                wait_us(3.0);
                b0 = bank;
                t0 = now_us();
                vddd_kill = 1;
                wait_us(3.0);
                vddd_kill = 0;
                check(t_unlock > t0 && t_unlock - t0 <= 1.0, "locked did not fall within 1 us of vddd's loss");
                check(lol === 1'b1 || locked === 1'b1, "lol not raised by the loss of vddd");
                check(status[6] === 1'b1, "rail status not set");
                if (t_unlock > t0) $display("unlock_us = %0.4f", t_unlock - t0);
                t_lock = -1;
                wait_lock(30.0, ok);
                check(ok, "no lock again within 30 us of vddd's return");
                if (ok) begin
                    $display("relock_us = %0.4f", now_us() - t0 - 3.0);
                    check(bank >= b0 - 4 && bank <= b0 + 4, "band moved more than the centring can: searched again");
                    check(dut.u_search.busy === 1'b0, "search running");
                    hold_lock(5.0);
                end
            end
        end else if (case_name == "ref_hits") begin
            cold_start(ok);
            if (ok) begin
                wait_us(3.0);
                b0 = bank;
                t0 = now_us();
                t_grace = 1e9;
                search_seen = 0;
                // the reference's phase jumps 2 ns and back every 100 ns for 6 us
                for (k = 0; k < 60; k = k + 1) begin
                    step_ps = (k % 2 == 0) ? 2000.0 : -2000.0;
                    #(0.1e6);
                end
                check(nlol == 1, "no lol under 6 us of reference phase hits");
                check(search_seen == 0, "searched again although the band was right");
                t_grace = now_us() + 1.0;
                wait_lock(15.0, ok);
                check(ok, "no lock again within 15 us of the hits' end");
                if (ok) begin
                    $display("relock_us = %0.4f", now_us() - t0 - 6.0);
                    check(bank >= b0 - 4 && bank <= b0 + 4, "band moved more than the centring can");
                    hold_lock(5.0);
                end
            end
        end else if (case_name == "ref_jump") begin
            // +fref_mhz is the start; +fref2_mhz the reference after the jump
            if (!$value$plusargs("fref2_mhz=%g", e)) error("case ref_jump needs +fref2_mhz");
            cold_start(ok);
            if (ok) begin
                wait_us(3.0);
                b0 = bank;
                t0 = now_us();
                t_grace = 1e9;            // the reference moves: the locked checks pause
                search_seen = 0;
                fref_mhz = e;
                while (locked === 1'b1 && now_us() < t0 + 20.0) #(1000);
                check(locked === 1'b0, "lock kept across the reference jump");
                check(lol === 1'b1, "lol not raised");
                // the path out of lol: straight to a new search if the window's count is more
                // than 3 off 128 (a jump the loop cannot follow at all), else through centring
                repeat (4) @(posedge clk);
                $display("lol_count = %0d", dut.u_lockdet.last_count);
                if (dut.u_lockdet.last_count > 131 || dut.u_lockdet.last_count < 125)
                    check(dut.u_seq.st == 4'd6, "lol with the count off by more than 3 did not search at once");
                else
                    check(dut.u_seq.st == 4'd8 || dut.u_seq.st == 4'd9, "lol with the count right did not re-centre");
                wait_lock(40.0, ok);
                check(ok, "no lock again within 40 us of the jump");
                if (ok) begin
                    $display("relock_us = %0.4f", now_us() - t0);
                    t_grace = now_us();
                    check(bank < b0 - 4, "the band did not move up in frequency: no new search");
                    hold_lock(5.0);
                end
            end
        end else if (case_name == "regs") begin
            cold_start(ok);
            if (ok) begin
                b0 = bank;
                reg_read(4'h2, d);
                check(d[0] === 1'b1, "STATUS.locked not set while locked");
                reg_read(4'h3, d);
                check(d[6:0] === bank, "BAND reads otherwise than the bank");
                // a tail-table entry follows a write and reads back
                tail_written = 1;
                reg_write(4'h7, {4'd0, bank[6:3]});
                reg_write(4'h8, 8'd30);
                check(tail === 5'd30, "tail does not follow its table entry");
                reg_read(4'h8, d);
                check(d === 8'd30, "TT_DATA does not read back");
                // every address written with all ones, then all zeros (restart and override
                // among them): no rail goes off (the monitor below), the clock runs on
                t_grace = 1e9;
                k = nclk;
                for (integer a = 15; a >= 0; a = a - 1) reg_write(a[3:0], 8'hff);
                for (integer a = 15; a >= 0; a = a - 1) reg_write(a[3:0], 8'h00);
                check(nclk > k + 60, "clk stopped during the register writes");
                for (integer g = 0; g < 16; g = g + 1) begin
                    reg_write(4'h7, g[7:0]);
                    reg_write(4'h8, {3'd0, TAIL_RESET[5 * g +: 5]});
                end
                tail_written = 0;
                // band override: the locked band plus one, taken in place of the search
                reg_write(4'h1, {1'b0, 7'(b0 + 1)});
                reg_write(4'h0, 8'h03);       // restart with ovr_en
                wait_us(1.0);
                check(bank === 7'(b0 + 1), "band override not taken");
                t_lock = -1;
                t_grace = 0;
                wait_lock(30.0, ok);
                check(ok, "no lock with the band override");
                reg_write(4'h0, 8'h01);       // restart without the override: a search
                wait_us(1.0);
                wait_lock(30.0, ok);
                check(ok, "no lock after a restart");
                if (ok) hold_lock(3.0);
            end
        end else begin
            error({"unknown case ", case_name});
        end
    endtask

    // no register write can turn off a rail (nor the clock, which none reaches)
    always @(negedge en_bias or negedge en_refs or negedge en_ldo_v or negedge en_ldo_d)
        if (rst_n) fail("a rail enable fell after start-up");

    initial begin
        if (!$value$plusargs("params=%s", params_file)) error("no +params=FILE");
        if (!$value$plusargs("case=%s", case_name)) error("no +case=NAME");
        if (!$value$plusargs("fref_mhz=%g", fref_mhz)) fref_mhz = 250.0;
        if (!$value$plusargs("lock_limit_us=%g", lock_limit_us)) lock_limit_us = -1.0;
        read_params();
        u_loop.temp_c = u_loop.u_vco.t_fit_c;
        u_loop.u_pump.vi = 0.0;
        u_loop.u_pump.x = 0.0;
        $display("case = %s", case_name);
        $display("fref_mhz = %0.3f", fref_mhz);
        run_case();
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
