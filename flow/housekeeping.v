// Tufrad block: always-on housekeeping status logic (combinational; the hardened
// latch and flip-flop are not in the library yet, so nothing here holds state).
//
//   alarm[7:0], mask[7:0]  detector alarm flags and their enables
//   irq / irq_n            any enabled alarm (buf_4 / inv_4 drivers: leave the block)
//   status_par             even parity of the enabled alarms (status word check bit)
//   hits_ge2               two or more enabled alarms at once
//   mode_{a,b,c}[1:0]      three copies of the operating mode (triplicated upstream)
//   mode[1:0]              bitwise 2-of-3 majority vote of the copies
//   mode_err_n             low when any copy disagrees with the vote (inv_2 driver)
//   addr[1:0], en          register-bank select: sel[3:0] one-hot when en
//   block_id[7:0]          hard-wired block identification (tie cells, no logic)
module housekeeping (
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
  output [7:0] block_id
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
endmodule
