// Tufrad block: always-on housekeeping logic of a detector or satellite subsystem.
//
// Combinational status:
//   alarm[7:0], mask[7:0]  detector alarm flags and their enables
//   irq / irq_n            any enabled alarm (buf_4 / inv_4 drivers: leave the block)
//   status_par             even parity of the enabled alarms (status word check bit)
//   hits_ge2               two or more enabled alarms at once
//   mode_{a,b,c}[1:0]      three copies of the operating mode (triplicated upstream)
//   mode[1:0]              bitwise 2-of-3 majority vote of the copies
//   mode_err_n             low when any copy disagrees with the vote (inv_2 driver)
//   addr[1:0], en          register-bank select: sel[3:0] one-hot when en
//   block_id[7:0]          hard-wired block identification (tie cells, no logic)
// State, on the rising edge of clk (hardened flip-flops tuf_dfhr_1, mapped by Yosys):
//   ctrl[7:0]              control word: loaded from ctrl_d when ctrl_we, or shifted
//                          (scan path: scan_in -> ctrl[0] ... ctrl[7] -> scan_out) when
//                          scan_en (scan wins)
//   status_q[3:0]          {hits_ge2, status_par, mode} registered every cycle
//   events[3:0]            count of cycles with an enabled alarm; clr clears it
// Other storage, instantiated:
//   alarm_seen             hardened latch tuf_dlhr_1: follows irq while snap = 1, holds it
//                          while snap = 0
//   mode0_held             C-element tuf_c3_1 on the three copies of mode bit 0: takes their
//                          value when all three agree, holds it while they differ
//   u_spare0, u_spare1     spare-gate cells tuf_spare_1 for a metal-only ECO (unconnected)
module housekeeping (
  input        clk,
  input        clr,
  input        ctrl_we,
  input  [7:0] ctrl_d,
  input        scan_en,
  input        scan_in,
  input        snap,
  input  [7:0] alarm,
  input  [7:0] mask,
  input  [1:0] mode_a,
  input  [1:0] mode_b,
  input  [1:0] mode_c,
  input  [1:0] addr,
  input        en,
  output       irq,
  output       irq_n,
  output       status_par,
  output       hits_ge2,
  output [1:0] mode,
  output       mode_err_n,
  output [3:0] sel,
  output [7:0] block_id,
  output [7:0] ctrl,
  output       scan_out,
  output [3:0] status_q,
  output [3:0] events,
  output       alarm_seen,
  output       mode0_held
);
  localparam [7:0] BLOCK_ID = 8'hA6;

  wire [7:0] hit = alarm & mask;
  wire any_hit = |hit;

  // two or more: some bit set together with any bit below it
  reg ge2;
  reg seen;
  integer i;
  always @* begin
    ge2 = 1'b0;
    seen = 1'b0;
    for (i = 0; i < 8; i = i + 1) begin
      ge2 = ge2 | (hit[i] & seen);
      seen = seen | hit[i];
    end
  end

  wire [1:0] vote = (mode_a & mode_b) | (mode_b & mode_c) | (mode_a & mode_c);
  wire disagree = |((mode_a ^ vote) | (mode_b ^ vote) | (mode_c ^ vote));

  // Output drivers are instantiated (sized for the wires that leave the block).
  tuf_buf_4 u_irq_drv   (.A(any_hit),  .X(irq));
  tuf_inv_4 u_irqn_drv  (.A(any_hit),  .Y(irq_n));
  tuf_buf_2 u_par_drv   (.A(^hit),     .X(status_par));
  tuf_inv_2 u_err_drv   (.A(disagree), .Y(mode_err_n));

  assign hits_ge2 = ge2;
  assign mode = vote;
  assign sel = en ? (4'b0001 << addr) : 4'b0000;
  assign block_id = BLOCK_ID;

  reg [7:0] ctrl_r;
  reg [3:0] status_r, events_r;
  always @(posedge clk) begin
    if (scan_en)      ctrl_r <= {ctrl_r[6:0], scan_in};
    else if (ctrl_we) ctrl_r <= ctrl_d;
    status_r <= {ge2, ^hit, vote};
    events_r <= clr ? 4'd0 : events_r + {3'd0, any_hit};
  end
  assign ctrl = ctrl_r;
  assign scan_out = ctrl_r[7];
  assign status_q = status_r;
  assign events = events_r;

  tuf_dlhr_1 u_seen (.D(any_hit), .GATE(snap), .Q(alarm_seen));
  tuf_c3_1 u_mode0 (.A(mode_a[0]), .B(mode_b[0]), .C(mode_c[0]), .Y(mode0_held));
  (* keep *) tuf_spare_1 u_spare0 ();
  (* keep *) tuf_spare_1 u_spare1 ();
endmodule
