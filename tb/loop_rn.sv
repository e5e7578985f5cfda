`timescale 1ps/1fs
// loop_rn: the analog loop around the logic, closed in the phase domain, event by event.
//
// State: the VCO's cycles still to go to the next fb edge (rem, of 32), vi and vp (pump_rn), the
// detector (pfd_rn). Between two events (a ref edge, an fb edge, a change of band, enables, vddd
// or temperature) the pump direction is constant, so the VCO's cycles over a segment of dt are
//     n(dt) = f0(vi) dt + K_p * integral of (vp - 0.6 V) dt
// (f0 from vco_rn at the segment's start vi; the vp integral exact, pump_rn.x_area). The next fb
// edge is where n(dt) = rem, found by Newton's method (n is monotone: f > 0), and scheduled as
// an event of its own; an event that comes first re-plans it. Tap, fb and phase_ok are real
// edges in time for the logic. vi_lo and vi_hi are the viwin cell (0.5 V, 0.7 V) on vddd.
module loop_rn (
    input  logic       ref_clk,
    input  logic [6:0] bank,
    input  logic       en_vco,
    input  logic       vddv_ok,
    input  logic       en_cp,
    input  logic       hold_vi,
    input  logic       vddd_ok,
    input  logic [1:0] tap_mode,
    output logic       fb,
    output logic       tap,
    output logic       phase_ok,
    output logic       vi_lo,
    output logic       vi_hi
);
    real    temp_c;        // set by the bench; a change re-plans the next edge
    real    rem;           // VCO cycles to the next fb edge
    real    t_last;        // time of the last state update (s)
    integer gen, wake;     // generation of the planned fb edge; the planned edge's event
    real    cycles;        // VCO cycles counted since time 0 (for the bench's frequency checks)

    vco_rn  u_vco  (.bank(bank), .en(en_vco && vddv_ok));
    pump_rn u_pump (.en_cp(en_cp), .hold_vi(hold_vi), .vddd_ok(vddd_ok));
    pfd_rn  u_pfd  (.vddd_ok(vddd_ok), .phase_ok(phase_ok));
    div_rn  u_div  (.vddd_ok(vddd_ok), .tap_mode(tap_mode), .fb(fb), .tap(tap));

    function automatic real now_s();
        now_s = $realtime * 1e-12;
    endfunction

    // VCO cycles over the next dt with the pumps in direction dir; f0 = the VCO at vp = 0.6 V
    function automatic real n_cycles(input real f0, input real dt, input integer dir);
        n_cycles = f0 * dt + u_vco.kp_hz_per_v * (u_pump.x_area(dt, dir) + (u_pump.vmid() - 0.6) * dt);
    endfunction

    // the instantaneous frequency at dt into the segment (Newton's slope)
    function automatic real f_at(input real f0, input real dt, input integer dir);
        f_at = f0 + u_vco.kp_hz_per_v * (u_pump.x_after(dt, dir) + u_pump.vmid() - 0.6);
    endfunction

    // bring every state to time t
    task automatic advance_to(input real t);
        real dt, f0, n;
        integer dir;
        dt  = t - t_last;
        dir = u_pfd.dir();
        if (dt > 0.0) begin
            f0 = u_vco.f0_hz(u_pump.vi);
            if (f0 > 0.0) begin
                n = n_cycles(f0, dt, dir);
                cycles = cycles + n;
                if (vddd_ok) rem = rem - n;
            end
            u_pump.advance(dt, dir);
        end
        t_last = t;
        vi_lo = vddd_ok && (u_pump.vi < 0.5);
        vi_hi = vddd_ok && (u_pump.vi > 0.7);
    endtask

    // VCO cycles counted since time 0, up to now (the state is brought up to date at events only)
    function automatic real cycles_now();
        real f0, dt;
        dt = now_s() - t_last;
        f0 = u_vco.f0_hz(u_pump.vi);
        cycles_now = cycles + ((dt > 0.0 && f0 > 0.0) ? n_cycles(f0, dt, u_pfd.dir()) : 0.0);
    endfunction

    // plan the next fb edge from now
    task automatic replan();
        real dt, g, f0;
        integer dir, i;
        gen = gen + 1;
        dir = u_pfd.dir();
        f0  = u_vco.f0_hz(u_pump.vi);
        if (!vddd_ok || f0 <= 0.0) return;   // no edges
        dt = rem / f_at(f0, 0.0, dir);
        for (i = 0; i < 4; i = i + 1) begin
            g  = n_cycles(f0, dt, dir) - rem;
            dt = dt - g / f_at(f0, dt, dir);
            if (dt < 0.0) dt = 0.0;
        end
        wake <= #(dt * 1e12) gen;
    endtask

    initial begin
        temp_c = 27.0; u_vco.temp_c = 27.0; rem = 32.0; t_last = 0.0; gen = 0; wake = 0; cycles = 0.0;
        vi_lo = 0; vi_hi = 0;
    end

    // a planned fb edge
    always @(wake) begin
        if (wake == gen) begin
            advance_to(now_s());
            rem = rem + 32.0;
            u_div.fb_edge();
            u_pfd.fb_edge(now_s());
            replan();
        end
    end

    always @(posedge ref_clk) begin
        advance_to(now_s());
        u_pfd.ref_edge(now_s());
        replan();
    end

    always @(bank or en_vco or vddv_ok or en_cp or hold_vi) begin
        advance_to(now_s());
        replan();
    end

    always @(temp_c) begin
        advance_to(now_s());
        u_vco.temp_c = temp_c;
        replan();
    end

    // vddd: the divider and the detector stop; on its return the divider counts afresh
    always @(vddd_ok) begin
        advance_to(now_s());
        u_pfd.power_off();
        if (!vddd_ok) u_div.power_off();
        rem = 32.0;
        replan();
    end
endmodule
