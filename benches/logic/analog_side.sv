// Behavioural model of the analog side of the sequencer (cells/clockgen.spice), for the logic bench.
//
// What it keeps of clockgen, each with one delay:
//   - clk, free running at 500 kHz, also in power-down;
//   - the hold pulse h, T_H after each clk rise, off in power-down;
//   - the sequencer's clock seq_clk, a copy of phi1: it rises once h has ended (T_H + T_GAP after the
//     clk rise), falls T_FALL after the clk fall, and is parked high in power-down;
//   - the PMOS header: vdd_dig comes up T_RAIL_UP after pd falls and collapses T_RAIL_DOWN after pd
//     rises; an unpowered sequencer output reads 0;
//   - the reset latch (xdigup, xrst): rst_n is held low while pd is high and until the sequencer's
//     own lpf_bypass (high in reset) is seen up on the rail, then it latches high;
//   - the isolation clamps: cds_hold and lpf_bypass are forced high and valid low while pd is high or
//     the rail is not yet up; valid drops at once (one gate) when pd rises.
// Every gate has the delay T_GATE, so that the latch loop never runs in zero time.
`timescale 1ns/1ps

module analog_side #(
  parameter realtime T_CLK       = 2000.0,  // clk period (500 kHz)
  parameter realtime T_H         = 15.0,    // hold pulse width, 10 to 20 ns in clockgen
  parameter realtime T_GAP       = 5.0,     // end of h to the rise of phi1 (non-overlap)
  parameter realtime T_FALL      = 3.0,     // clk fall to the fall of phi1
  parameter realtime T_RAIL_UP   = 150.0,   // pd fall to vdd_dig up
  parameter realtime T_RAIL_DOWN = 2000.0,  // pd rise to vdd_dig collapsed (leakage decay)
  parameter realtime T_GATE      = 0.1      // one gate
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

  // clock, hold pulse and the sequencer's copy of phi1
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
  // parked high through the chain of the phase generator, several gates after pd
  assign #(4 * T_GATE) seq_clk = phi1_run | pd;

  // gated rail: a rise and a fall delay, inertial, so that a pd pulse shorter than T_RAIL_DOWN leaves
  // the rail up and a release shorter than T_RAIL_UP leaves it down
  assign #(T_RAIL_UP, T_RAIL_DOWN) rail_up = !pd;

  // what the clamps see of the sequencer: an unpowered output reads 0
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
