// Testbench of the housekeeping block: every alarm/mask pair on a walking and
// random pattern, every mode triple, every select, and the block ID; then clocked
// cycles with random inputs for the registers (control word load and scan shift,
// status register, event counter with clear), the latch and the C-element.  The
// expected values are computed here from the specification (counts and votes by
// loops, a shift register of the TB's own), not from the RTL.  Inputs change at the
// falling edge of clk and outputs are checked just before the next rising edge.  Prints "TB PASS <vectors>" or "TB FAIL ..." and stops at the first
// error.  Works on the RTL and on the routed gate-level netlist (with verilog/tufrad.v).
`timescale 1ns/1ps
module housekeeping_tb;
  reg  [7:0] alarm, mask;
  reg  [1:0] mode_a, mode_b, mode_c, addr;
  reg        en;
  reg        clk = 0, clr = 0, ctrl_we = 0, scan_en = 0, scan_in = 0, snap = 1;
  reg  [7:0] ctrl_d = 0;
  wire       irq, irq_n, status_par, hits_ge2, mode_err_n;
  wire [1:0] mode;
  wire [3:0] sel;
  wire [7:0] block_id;
  wire [7:0] ctrl;
  wire       scan_out, alarm_seen, mode0_held;
  wire [3:0] status_q, events;

  housekeeping dut (.clk(clk), .clr(clr), .ctrl_we(ctrl_we), .ctrl_d(ctrl_d),
    .scan_en(scan_en), .scan_in(scan_in), .snap(snap),
    .alarm(alarm), .mask(mask), .mode_a(mode_a), .mode_b(mode_b),
    .mode_c(mode_c), .addr(addr), .en(en), .irq(irq), .irq_n(irq_n),
    .status_par(status_par), .hits_ge2(hits_ge2), .mode(mode), .mode_err_n(mode_err_n),
    .sel(sel), .block_id(block_id), .ctrl(ctrl), .scan_out(scan_out), .status_q(status_q),
    .events(events), .alarm_seen(alarm_seen), .mode0_held(mode0_held));

  integer n = 0, errors = 0, k, cnt, b, ones;
  reg [1:0] v;
  reg [3:0] s;
  reg e_irq, e_par, e_ge2, e_err;

  // the specification's values of the combinational outputs for the present inputs
  task expect;
    begin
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
    end
  endtask

  // the held state the latch and the C-element should show after the present inputs
  reg e_seen, e_m0;
  task storage;
    begin
      if (snap) e_seen = e_irq;
      if (mode_a[0] == mode_b[0] && mode_b[0] == mode_c[0]) e_m0 = mode_a[0];
    end
  endtask

  task check;
    begin
      #20;  // settle: far longer than any path at the typical specify delays
      expect;
      storage;
      n = n + 1;
      if (irq !== e_irq || irq_n !== !e_irq || status_par !== e_par || hits_ge2 !== e_ge2 ||
          mode !== v || mode_err_n !== !e_err || sel !== s || block_id !== 8'hA6) begin
        errors = errors + 1;
        $display("TB FAIL vector %0d: alarm=%b mask=%b modes=%b/%b/%b addr=%0d en=%b -> irq=%b irq_n=%b par=%b ge2=%b mode=%b err_n=%b sel=%b id=%h; expected irq=%b par=%b ge2=%b mode=%b err_n=%b sel=%b id=a6",
                 n, alarm, mask, mode_a, mode_b, mode_c, addr, en, irq, irq_n, status_par, hits_ge2,
                 mode, mode_err_n, sel, block_id, e_irq, e_par, e_ge2, v, !e_err, s);
        $finish;
      end
      if (alarm_seen !== e_seen || mode0_held !== e_m0) begin
        $display("TB FAIL vector %0d: snap=%b modes=%b/%b/%b -> alarm_seen=%b mode0_held=%b; expected %b %b",
                 n, snap, mode_a, mode_b, mode_c, alarm_seen, mode0_held, e_seen, e_m0);
        $finish;
      end
    end
  endtask

  // ---- clocked part: the TB's own model of the registers
  reg [7:0] m_ctrl;
  reg [3:0] m_status, m_events;
  reg       known;   // the registers have been written since power-up (no reset)
  integer   c;
  task cycle;   // inputs are set (clk low); rising edge; falling edge; check
    begin
      #10;
      expect;
      storage;
      if (scan_en) m_ctrl = {m_ctrl[6:0], scan_in};
      else if (ctrl_we) m_ctrl = ctrl_d;
      m_status = {e_ge2, e_par, v};
      m_events = clr ? 4'd0 : m_events + e_irq;
      clk = 1; #10; clk = 0; #9;
      n = n + 1;
      if (ctrl !== m_ctrl || scan_out !== m_ctrl[7] || status_q !== m_status || events !== m_events ||
          alarm_seen !== e_seen || mode0_held !== e_m0) begin
        $display("TB FAIL cycle %0d: ctrl=%b scan_out=%b status_q=%b events=%0d seen=%b m0=%b; expected ctrl=%b status_q=%b events=%0d seen=%b m0=%b",
                 n, ctrl, scan_out, status_q, events, alarm_seen, mode0_held, m_ctrl, m_status, m_events, e_seen, e_m0);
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
    // ---- clocked: write the control word, clear the counter, then random cycles
    {alarm, mask, mode_a, mode_b, mode_c, addr, en} = 0;
    ctrl_we = 1; ctrl_d = 8'h5A; clr = 1; scan_en = 0; #1;
    m_ctrl = 8'hxx; m_events = 4'hx; cycle;
    ctrl_we = 0; clr = 0;
    for (c = 0; c < 600; c = c + 1) begin
      {alarm, mask} = $random(seed);
      {mode_a, mode_b, mode_c, addr, en} = $random(seed);
      {ctrl_we, scan_en, scan_in, snap} = $random(seed);
      ctrl_d = $random(seed);
      clr = ($random(seed) % 16) == 0;
      cycle;
    end
    $display("TB PASS %0d vectors", n);
    $finish;
  end
endmodule
