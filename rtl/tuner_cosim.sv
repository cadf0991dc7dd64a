// Rebtune tuner for d_cosim

`timescale 1ns/1ps

module tuner_cosim (
  input  logic [10:0] din,
  output logic [17:0] dout
);

  logic       clk;
  logic       pd;
  logic       por_n;
  logic       force_en;
  logic       chop_en;
  logic [4:0] fw;
  logic       cmp;
  logic [4:0] bank;
  logic       word_valid;
  logic       ready;
  logic       bs;
  logic       tune;
  logic       rst1;
  logic       rst2;
  logic       frz;
  logic       phase;
  logic       sin_open;
  logic       dac_hold;
  logic       sleep;
  logic       cmp_en;
  logic       chop;

  // Unpack in node order
  // d_cosim hands the most significant bit to the first node, so each
  // concatenation below reads in the order of the instance's node list.
  assign {clk, pd, por_n, force_en, chop_en, fw, cmp} = din;

  assign dout = {bank, word_valid, ready, bs, tune, rst1, rst2, frz, phase,
                 sin_open, dac_hold, sleep, cmp_en, chop};

  tuner tuner (
    .clk       (clk),
    .pd        (pd),
    .por_n     (por_n),
    .force_en  (force_en),
    .chop_en   (chop_en),
    .fw        (fw),
    .cmp       (cmp),
    .bank      (bank),
    .word_valid(word_valid),
    .ready     (ready),
    .bs        (bs),
    .tune      (tune),
    .rst1      (rst1),
    .rst2      (rst2),
    .frz       (frz),
    .phase     (phase),
    .sin_open  (sin_open),
    .dac_hold  (dac_hold),
    .sleep     (sleep),
    .cmp_en    (cmp_en),
    .chop      (chop)
  );

endmodule
