// Testbench of the housekeeping block: every alarm/mask pair on a walking and
// random pattern, every mode triple, every select, and the block ID.  The expected
// values are computed here from the specification (counts and votes by loops), not
// from the RTL.  Prints "TB PASS <vectors>" or "TB FAIL ..." and stops at the first
// error.  Works on the RTL and on the routed gate-level netlist (with verilog/tufrad.v).
`timescale 1ns/1ps
module housekeeping_tb;
  reg  [7:0] alarm, mask;
  reg  [1:0] mode_a, mode_b, mode_c, addr;
  reg        en;
  wire       irq, irq_n, status_par, hits_ge2, mode_err_n;
  wire [1:0] mode;
  wire [3:0] sel;
  wire [7:0] block_id;

  housekeeping dut (.alarm(alarm), .mask(mask), .mode_a(mode_a), .mode_b(mode_b),
    .mode_c(mode_c), .addr(addr), .en(en), .irq(irq), .irq_n(irq_n),
    .status_par(status_par), .hits_ge2(hits_ge2), .mode(mode), .mode_err_n(mode_err_n),
    .sel(sel), .block_id(block_id));

  integer n = 0, errors = 0, k, cnt, b, ones;
  reg [1:0] v;
  reg [3:0] s;
  reg e_irq, e_par, e_ge2, e_err;

  task check;
    begin
      #20;  // settle: far longer than any path at the typical specify delays
      cnt = 0;
      for (k = 0; k < 8; k = k + 1) cnt = cnt + (alarm[k] && mask[k]);
      e_irq = cnt > 0;
      e_par = cnt % 2;
      e_ge2 = cnt >= 2;
      for (b = 0; b < 2; b = b + 1) begin
        ones = mode_a[b] + mode_b[b] + mode_c[b];
        v[b] = ones >= 2;
      end
      e_err = (mode_a != v) || (mode_b != v) || (mode_c != v);
      s = 4'b0000;
      if (en) s[addr] = 1'b1;
      n = n + 1;
      if (irq !== e_irq || irq_n !== !e_irq || status_par !== e_par || hits_ge2 !== e_ge2 ||
          mode !== v || mode_err_n !== !e_err || sel !== s || block_id !== 8'hA6) begin
        errors = errors + 1;
        $display("TB FAIL vector %0d: alarm=%b mask=%b modes=%b/%b/%b addr=%0d en=%b -> irq=%b irq_n=%b par=%b ge2=%b mode=%b err_n=%b sel=%b id=%h; expected irq=%b par=%b ge2=%b mode=%b err_n=%b sel=%b id=a6",
                 n, alarm, mask, mode_a, mode_b, mode_c, addr, en, irq, irq_n, status_par, hits_ge2,
                 mode, mode_err_n, sel, block_id, e_irq, e_par, e_ge2, v, !e_err, s);
        $finish;
      end
    end
  endtask

  integer i, j, seed;
  initial begin
    seed = 7;
    mode_a = 0; mode_b = 0; mode_c = 0; addr = 0; en = 0;
    // every alarm pattern against all-enabled, none-enabled and one random mask each
    for (i = 0; i < 256; i = i + 1) begin
      alarm = i;
      mask = 8'hFF; check;
      mask = 8'h00; check;
      mask = $random(seed); check;
    end
    // every mode triple with every select
    for (i = 0; i < 64; i = i + 1)
      for (j = 0; j < 8; j = j + 1) begin
        {mode_a, mode_b, mode_c} = i;
        {en, addr} = j;
        alarm = $random(seed); mask = $random(seed);
        check;
      end
    // random everything
    for (i = 0; i < 2000; i = i + 1) begin
      {alarm, mask, mode_a, mode_b, mode_c, addr, en} = {$random(seed), $random(seed)};
      check;
    end
    $display("TB PASS %0d vectors", n);
    $finish;
  end
endmodule
