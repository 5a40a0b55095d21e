`timescale 1ns/1ps

module analog_side #(
  parameter realtime T_CLK       = 2000.0,
  parameter realtime T_H         = 15.0,
  parameter realtime T_GAP       = 5.0,     // end of h to the rise of phi1
  parameter realtime T_FALL      = 3.0,     // clk fall to phi1 fall
  parameter realtime T_RAIL_UP   = 150.0,
  parameter realtime T_RAIL_DOWN = 2000.0,  // leakage decay of vdd_dig
  parameter realtime T_GATE      = 0.1
) (
  input  logic pd,
  // to and from the sequencer
  output logic clk,
  output logic h,
  output logic seq_clk,
  output logic seq_rst_n,
  output logic rail_up,
  input  logic seq_cds_hold,
  input  logic seq_lpf_bypass,
  input  logic seq_valid,
  // clamped outputs
  output logic cds_hold,
  output logic lpf_bypass,
  output logic valid
);

  // clock, hold pulse, phi1 copy
  logic h_run = 1'b0;
  logic phi1_run = 1'b0;

  initial begin
    clk = 1'b0;
    forever #(T_CLK / 2) clk = ~clk;
  end

  always @(posedge clk) begin
    h_run    <= #(T_GATE) 1'b1;
    h_run    <= #(T_H) 1'b0;
    phi1_run <= #(T_H + T_GAP) 1'b1;
  end

  always @(negedge clk) phi1_run <= #(T_FALL) 1'b0;

  assign #(T_GATE) h = h_run & !pd;
  // parked high several gates after pd, so the reset falls first
  assign #(4 * T_GATE) seq_clk = phi1_run | pd;

  // gated rail
  // the delays are inertial, so a pd pulse shorter than T_RAIL_DOWN leaves the rail up
  assign #(T_RAIL_UP, T_RAIL_DOWN) rail_up = !pd;

  // an unpowered output reads 0
  logic hold_seen, bypass_seen, valid_seen;
  assign hold_seen   = rail_up & seq_cds_hold;
  assign bypass_seen = rail_up & seq_lpf_bypass;
  assign valid_seen  = rail_up & seq_valid;

  // reset latch
  logic pd_b, dig_low;
  assign #(T_GATE) pd_b      = !pd;
  assign #(T_GATE) dig_low   = !((bypass_seen | seq_rst_n) & pd_b);
  assign #(T_GATE) seq_rst_n = !(pd | dig_low);

  // isolation clamps
  logic valid_b, bypass_b, hold_b;
  assign #(T_GATE) valid_b    = !(valid_seen & seq_rst_n);
  assign #(T_GATE) valid      = !(valid_b | pd);
  assign #(T_GATE) bypass_b   = !(bypass_seen | dig_low);
  assign #(T_GATE) lpf_bypass = !(bypass_b & pd_b);
  assign #(T_GATE) hold_b     = !(hold_seen | dig_low);
  assign #(T_GATE) cds_hold   = !hold_b;

endmodule
