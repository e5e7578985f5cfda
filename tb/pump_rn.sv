`timescale 1ps/1fs
// pump_rn: the two pumps and the loop filter, as charge.
//
// Integral path: cp_i puts +-I_i on Cint while UP (DN) is high:  d(vi)/dt = +-I_i / C_int,
// with vi kept 0.05 V inside the rails (the pump's headroom). hold_vi ties vi to vmid.
// Proportional path: cp_p puts +-I_p into R_p (to vmid) parallel with C_r, so x = vp - vmid obeys
//     dx/dt = I / C_r - x / (R_p C_r),   x -> I R_p with tau = R_p C_r,
// solved exactly over each segment of constant pump direction (dir = +1 UP, -1 DN, 0 idle);
// near the rails the pump's compliance limits where x heads (x_inf).
// en_cp low parks both pumps (cp_p steers to its dump, so x decays to 0). vmid comes from the
// vrefs buffer on vddd: 0.6 V, or 0 while vddd is off.
module pump_rn (
    input logic en_cp,
    input logic hold_vi,
    input logic vddd_ok
);
    real ip_a, rp_ohm, cr_f;   // proportional pump current, Rp, Cr
    real ii_a, cint_f;         // integral pump current, Cint
    real vi;                   // integral control voltage
    real x;                    // vp - vmid

    function automatic real vmid();
        vmid = vddd_ok ? 0.6 : 0.0;
    endfunction

    function automatic real vp();
        vp = vmid() + x;
    endfunction

    // where x heads with pump direction dir: I R_p, but vp stays 0.05 V inside the rails (the
    // pump's current source runs out of headroom there)
    function automatic real x_inf(input integer dir);
        real xi;
        xi = (en_cp ? dir * ip_a : 0.0) * rp_ohm;
        if (xi > 1.15 - vmid()) xi = 1.15 - vmid();
        if (xi < 0.05 - vmid()) xi = 0.05 - vmid();
        x_inf = xi;
    endfunction

    // integral of x over the next dt seconds with pump direction dir (V s)
    function automatic real x_area(input real dt, input integer dir);
        real tau, xi;
        tau  = rp_ohm * cr_f;
        xi   = x_inf(dir);
        x_area = xi * dt + (x - xi) * tau * (1.0 - $exp(-dt / tau));
    endfunction

    // x after dt seconds
    function automatic real x_after(input real dt, input integer dir);
        real tau, xi;
        tau  = rp_ohm * cr_f;
        xi   = x_inf(dir);
        x_after = xi + (x - xi) * $exp(-dt / tau);
    endfunction

    // move both states on by dt seconds
    task automatic advance(input real dt, input integer dir);
        x = x_after(dt, dir);
        if (hold_vi) begin
            vi = vmid();
        end else if (en_cp) begin
            vi = vi + dir * ii_a * dt / cint_f;
            if (vi < 0.05) vi = 0.05;
            if (vi > 1.15) vi = 1.15;
        end
    endtask
endmodule
