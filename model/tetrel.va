`include "constants.vams"
`include "disciplines.vams"

module tetrel(vin, vout, sns, vref, vss, pg_drv, pg, a_shift, gm5, sm5, a, e, vset, m, fb);
    inout vin, vout, sns, vref, vss, pg_drv, pg, a_shift, gm5, sm5, a, e, vset, m, fb;
    electrical vin, vout, sns, vref, vss, pg_drv, pg, a_shift, gm5, sm5, a, e, vset, m, fb;
    electrical x1, x2;

    // divider
    parameter real rdt = 60e3 from (0:inf);
    parameter real rdb = 60e3 from (0:inf);

    // error amplifier into c_set
    parameter real imax = 5e-6 from (0:inf);
    parameter real gm_ea = 100e-6 from (0:inf);
    parameter real vos = 0;
    parameter real rout_ea = 50e6 from (0:inf);
    parameter real ve0 = 1.0;
    parameter real c_e = 250e-12 from [0:inf);

    // follower, e to vset
    parameter real kb = 0.95;
    parameter real vb0 = -0.1;
    parameter real rb = 10e3 from (0:inf);

    // mc, the i_b sink, the level shift and the node a
    parameter real k_c = 1e-5 from (0:inf);
    parameter real vt_c = 0.4;
    parameter real n_c = 1.3 from [1:3];
    parameter real lam_c = 0.05 from [0:inf);
    parameter real al_c = 2 from [1:2.5];
    parameter real sg_c = 0 from [0:0.5];
    parameter real ib = 30e-6 from [0:inf);
    parameter real vk_b = 0.1 from (0:inf);
    parameter real lam_b = 0.01 from [0:inf);
    parameter real vsh = 0.11;
    parameter real rsh = 109e3 from (0:inf);
    parameter real csh = 3.6e-12 from [0:inf);
    // capacitance matrix of a, vset and vout in the fvf block: c_node_drive
    parameter real c_a_a = 0.2e-12;
    parameter real c_a_vset = 0;
    parameter real c_a_vout = 0;
    parameter real c_vset_a = 0;
    parameter real c_vset_vset = 0.4e-12;
    parameter real c_vset_vout = 0;
    parameter real c_vout_a = 0;
    parameter real c_vout_vset = 0;
    parameter real c_vout_vout = 0.4e-12;

    // m5, the mirror m7 to m8 with its bleed, and the pass-gate driver
    parameter real k_5 = 1e-5 from (0:inf);
    parameter real vt_5 = 0.4;
    parameter real n_5 = 1.3 from [1:3];
    parameter real lam_5 = 0.05 from [0:inf);
    parameter real al_5 = 2 from [1:2.5];
    parameter real sg_5 = 0 from [0:0.5];
    parameter real c_g5 = 0.2e-12 from [0:inf);
    parameter real k_7 = 1e-5 from (0:inf);
    parameter real vt_7 = 0.5;
    parameter real n_7 = 1.3 from [1:3];
    parameter real lam_7 = 0.05 from [0:inf);
    parameter real al_7 = 2 from [1:2.5];
    parameter real sg_7 = 0 from [0:0.5];
    parameter real ibl = 1e-6 from [0:inf);
    parameter real c_m = 1e-12 from [0:inf);
    parameter real k_8 = 4e-5 from (0:inf);
    parameter real vt_8 = 0.5;
    parameter real n_8 = 1.3 from [1:3];
    parameter real lam_8 = 0.05 from [0:inf);
    parameter real al_8 = 2 from [1:2.5];
    parameter real sg_8 = 0 from [0:0.5];
    parameter real ifl = 0.1e-6 from [0:inf);
    parameter real rpg = 70e3 from (0:inf);
    parameter real c_pgd = 1e-12 from [0:inf);

    // pass device and its diode replica
    parameter real k_p = 1e-3 from (0:inf);
    parameter real vt_p = 0.5;
    parameter real n_p = 1.3 from [1:3];
    parameter real lam_p = 0.1 from [0:inf);
    parameter real al_p = 2 from [1:2.5];
    parameter real sg_p = 0 from [0:0.5];
    parameter real kr = 0.04 from [0:inf);
    // capacitance matrix of the pass gate and drain against vin
    parameter real c_pg_pg = 0.6e-12;
    parameter real c_pg_out = 0;
    parameter real c_out_pg = 0;
    parameter real c_out_out = 0.3e-12;

    // compensation: ladder from a to vout, load at a, miller around the pass device
    parameter real ra = 71e3 from (0:inf);
    parameter real ca = 0 from [0:inf);
    parameter real rz1 = 1.9e3 from (0:inf);
    parameter real cc1 = 60e-12 from [0:inf);
    parameter real rz2 = 7.5e3 from (0:inf);
    parameter real cc2 = 80e-12 from [0:inf);
    parameter real cp = 5.5e-12 from [0:inf);

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else if (x < -40)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // one law for every mos; pfets take vsg and vsd
    analog function real mos;
        input vgs, vds, k, vt, n, lam, alpha, sigma, ut;
        real vgs, vds, k, vt, n, lam, alpha, sigma, ut, overdrive, fs, fd;
        begin
            overdrive = vgs + sigma * vds - vt;
            fs = softplus(overdrive / (2 * n * ut));
            fd = softplus((overdrive - n * vds) / (2 * n * ut));
            mos = k * (pow(fs, alpha) - pow(fd, alpha)) * (1 + lam * abs(vds));
        end
    endfunction

    real ut, vd, i_ea, i_c, i_b, i_5, i_7, i_8, i_p, i_r;

    analog begin
        ut = $vt;

        I(sns, fb) <+ V(sns, fb) / rdt;
        I(fb, vss) <+ V(fb, vss) / rdb;

        vd = V(vref, fb);
        i_ea = imax * tanh(gm_ea * (vd - vos) / imax) - (V(e, vss) - ve0) / rout_ea;
        I(vss, e) <+ i_ea;
        I(e, vss) <+ c_e * ddt(V(e, vss));

        I(vset, vss) <+ (V(vset, vss) - kb * V(e, vss) - vb0) / rb;

        i_c = mos(V(vout, vset), V(vout, a), k_c, vt_c, n_c, lam_c, al_c, sg_c, ut);
        I(vout, a) <+ i_c;
        i_b = ib * tanh(V(a, vss) / vk_b) * (1 + lam_b * V(a, vss));
        I(a, vss) <+ i_b;
        I(a_shift, a) <+ (V(a_shift, a) - vsh) / rsh + csh * ddt(V(a_shift, a));

        I(a, vss) <+ ddt(c_a_a * V(a, vss) + c_a_vset * V(vset, vss) + c_a_vout * V(vout, vss));
        I(vset, vss) <+ ddt(c_vset_a * V(a, vss) + c_vset_vset * V(vset, vss) + c_vset_vout * V(vout, vss));
        I(vout, vss) <+ ddt(c_vout_a * V(a, vss) + c_vout_vset * V(vset, vss) + c_vout_vout * V(vout, vss));

        i_5 = mos(V(sm5, gm5), V(sm5, m), k_5, vt_5, n_5, lam_5, al_5, sg_5, ut);
        I(sm5, m) <+ i_5;
        I(gm5, sm5) <+ c_g5 * ddt(V(gm5, sm5));
        i_7 = mos(V(m, vss), V(m, vss), k_7, vt_7, n_7, lam_7, al_7, sg_7, ut);
        I(m, vss) <+ i_7 + ibl * tanh(V(m, vss) / 0.05);
        I(m, vss) <+ c_m * ddt(V(m, vss));
        i_8 = mos(V(m, vss), V(pg_drv, vss), k_8, vt_8, n_8, lam_8, al_8, sg_8, ut);
        I(pg_drv, vss) <+ i_8 + ifl * tanh(V(pg_drv, vss) / 0.05);
        I(vin, pg_drv) <+ V(vin, pg_drv) / rpg;
        I(pg_drv, vss) <+ c_pgd * ddt(V(pg_drv, vss));

        i_p = mos(V(vin, pg), V(vin, vout), k_p, vt_p, n_p, lam_p, al_p, sg_p, ut);
        I(vin, vout) <+ i_p;
        i_r = kr * mos(V(vin, pg), V(vin, pg), k_p, vt_p, n_p, lam_p, al_p, sg_p, ut);
        I(vin, pg) <+ i_r;
        I(pg, vin) <+ ddt(c_pg_pg * V(pg, vin) + c_pg_out * V(vout, vin));
        I(vout, vin) <+ ddt(c_out_pg * V(pg, vin) + c_out_out * V(vout, vin));

        I(a, vss) <+ V(a, vss) / ra + ca * ddt(V(a, vss));
        I(a, x1) <+ V(a, x1) / rz1;
        I(x1, vout) <+ cc1 * ddt(V(x1, vout));
        I(x1, x2) <+ V(x1, x2) / rz2;
        I(x2, vout) <+ cc2 * ddt(V(x2, vout));
        I(pg_drv, vout) <+ cp * ddt(V(pg_drv, vout));
    end
endmodule
