// Reset test of the calibration controller in Icarus.
`timescale 1ns / 1ps

module eurvane_cal_reset;

  localparam time Period = 1000;
  localparam int SearchStart = 36;  // rising edges from PGOOD to the first trial bit
  localparam int BitCycles = 5;

  logic       CLK = 1'b0;
  logic       PGOOD;
  logic       SIGN = 1'b0;
  logic       CAL;
  logic       LATCH;
  logic       ZERO;
  logic [5:0] TRIM;
  logic       CAL_DONE;

  int unknowns = 0;
  int samples = 0;
  logic sampling = 1'b0;

  eurvane_cal dut (.*);

  // CLOCK AND SENSE INPUT
  // The first rising edge is at 500 ns. SIGN follows a fixed pseudo-random
  // sequence so that the search keeps and clears bits.
  always #(Period / 2) CLK = ~CLK;

  logic [7:0] lfsr = 8'hb5;
  always @(negedge CLK) begin
    lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    SIGN <= lfsr[0];
  end

  // OUTPUT SAMPLING
  task automatic sample(input string where);
    samples++;
    if ($isunknown(CAL)) begin unknowns++; $display("%0t %s: CAL is %b", $time, where, CAL); end
    if ($isunknown(LATCH)) begin unknowns++; $display("%0t %s: LATCH is %b", $time, where, LATCH); end
    if ($isunknown(ZERO)) begin unknowns++; $display("%0t %s: ZERO is %b", $time, where, ZERO); end
    if ($isunknown(TRIM)) begin unknowns++; $display("%0t %s: TRIM is %b", $time, where, TRIM); end
    if ($isunknown(CAL_DONE)) begin unknowns++; $display("%0t %s: CAL_DONE is %b", $time, where, CAL_DONE); end
  endtask

  // Every falling edge is sampled, and the rising edges after their updates.
  always @(negedge CLK) if (sampling) sample("falling edge");
  always @(posedge CLK) if (sampling) #1 sample("rising edge");

  // SEQUENCE
  // Each case raises PGOOD between edges, lets the controller run a number of
  // rising edges into the step under test, and drops PGOOD mid-cycle.
  task automatic reset_in(input string name, input int edges, input int step, input int bit_index);
    @(negedge CLK) #300 PGOOD = 1'b1;
    repeat (edges) @(posedge CLK);
    @(negedge CLK) #200;
    if (int'(dut.step) != step || (step == 2 && int'(dut.bit_index) != bit_index) || (name == "sync") == dut.ready)
      $fatal(1, "reset in %s landed in step %0d, bit %0d", name, dut.step, dut.bit_index);
    PGOOD = 1'b0;
    #1 sample({"reset in ", name});
    repeat (3) @(posedge CLK);
    $display("reset in %s at %0t", name, $time);
  endtask

  initial begin
    $timeformat(-6, 1, " us", 0);

    // POWER-ON WITH PGOOD LOW
    // PGOOD starts unknown and falls at 1 ns. A low level from time zero would give
    // the asynchronous resets no edge, where the flops' reset pins act on the level.
    // TRIM has a synchronous reset, so sampling starts at the first rising edge.
    #1 PGOOD = 1'b0;
    sampling = 1'b1;
    repeat (5) @(posedge CLK);

    // ONE RESET IN EVERY STEP
    reset_in("sync", 1, 0, 0);
    reset_in("wait", 10, 0, 0);
    reset_in("hold", 35, 1, 0);
    for (int index = 5; index >= 0; index--)
      reset_in($sformatf("bit %0d", index), SearchStart + BitCycles * (5 - index) + 2, 2, index);
    reset_in("release", SearchStart + 6 * BitCycles, 3, 0);
    reset_in("done", 75, 4, 0);

    // FULL SEQUENCE TO THE END
    @(negedge CLK) #300 PGOOD = 1'b1;
    repeat (70) @(posedge CLK);
    @(negedge CLK);
    if (CAL_DONE !== 1'b1) $fatal(1, "the last calibration did not finish");

    $display("samples: %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(2000 * Period);
    $fatal(1, "reset test did not reach its end");
  end

endmodule
