// Demonstration block: a shift-register chain of each one-bit slice and one
// chain that alternates them, so that every flip-flop sits beside the others
module cinder_demo (CLK, D_TG, D_LR, D_DT, D_MIX, Q_TG, Q_LR, Q_DT, Q_MIX);
    input CLK, D_TG, D_LR, D_DT, D_MIX;
    output Q_TG, Q_LR, Q_DT, Q_MIX;
    wire [3:1] tg, lr, dt;
    wire [5:1] mix;

    // TGFF chain
    cinder_tgff_1b tg0 (.D(D_TG), .CLK(CLK), .Q(tg[1]));
    cinder_tgff_1b tg1 (.D(tg[1]), .CLK(CLK), .Q(tg[2]));
    cinder_tgff_1b tg2 (.D(tg[2]), .CLK(CLK), .Q(tg[3]));
    cinder_tgff_1b tg3 (.D(tg[3]), .CLK(CLK), .Q(Q_TG));

    // LRFF chain
    cinder_lrff_1b lr0 (.D(D_LR), .CLK(CLK), .Q(lr[1]));
    cinder_lrff_1b lr1 (.D(lr[1]), .CLK(CLK), .Q(lr[2]));
    cinder_lrff_1b lr2 (.D(lr[2]), .CLK(CLK), .Q(lr[3]));
    cinder_lrff_1b lr3 (.D(lr[3]), .CLK(CLK), .Q(Q_LR));

    // Dual-threshold LRFF chain
    cinder_lrffdt_1b dt0 (.D(D_DT), .CLK(CLK), .Q(dt[1]));
    cinder_lrffdt_1b dt1 (.D(dt[1]), .CLK(CLK), .Q(dt[2]));
    cinder_lrffdt_1b dt2 (.D(dt[2]), .CLK(CLK), .Q(dt[3]));
    cinder_lrffdt_1b dt3 (.D(dt[3]), .CLK(CLK), .Q(Q_DT));

    // Mixed chain
    cinder_tgff_1b mix0 (.D(D_MIX), .CLK(CLK), .Q(mix[1]));
    cinder_lrff_1b mix1 (.D(mix[1]), .CLK(CLK), .Q(mix[2]));
    cinder_lrffdt_1b mix2 (.D(mix[2]), .CLK(CLK), .Q(mix[3]));
    cinder_tgff_1b mix3 (.D(mix[3]), .CLK(CLK), .Q(mix[4]));
    cinder_lrff_1b mix4 (.D(mix[4]), .CLK(CLK), .Q(mix[5]));
    cinder_lrffdt_1b mix5 (.D(mix[5]), .CLK(CLK), .Q(Q_MIX));
endmodule
