// egret_c2_x1 model testbench
`timescale 1ns / 1ps

module c2_tb;
  reg A, B;
  wire Q;
  integer errors = 0;
  integer misses = 0;
  integer changes = 0;
  integer step;
  reg before;

  // Steps of benches/c2_schematic.sp as A, B and the Q expected after each one
  reg [2:0] steps [1:26];
  initial begin
    steps[1]  = 3'b100; steps[2]  = 3'b000; steps[3]  = 3'b010; steps[4]  = 3'b000;
    steps[5]  = 3'b100; steps[6]  = 3'b111; steps[7]  = 3'b011; steps[8]  = 3'b111;
    steps[9]  = 3'b101; steps[10] = 3'b111; steps[11] = 3'b011; steps[12] = 3'b000;
    steps[13] = 3'b010; steps[14] = 3'b111; steps[15] = 3'b101; steps[16] = 3'b000;
    steps[17] = 3'b111; steps[18] = 3'b000; steps[19] = 3'b100; steps[20] = 3'b010;
    steps[21] = 3'b100; steps[22] = 3'b111; steps[23] = 3'b101; steps[24] = 3'b011;
    steps[25] = 3'b101; steps[26] = 3'b000;
  end

  // Steps 20, 21, 24 and 25 of the bench swap A and B in one time step, where
  // the schematic holds Q. Steps 28 to 31 and 34 to 37 swap them by two
  // assignments in one time step, with and without #0 between, in the order
  // that passes through the state that would switch Q. A step listed here is a
  // known miss of the model, and a listed step that passes fails the run, so
  // that the list stays true.
  function listed_miss(input integer number);
    listed_miss = 0;
  endfunction

  // Steps after the bench sequence as A, B, the Q expected after each one and
  // the order of the two assignments: 0 both at once, 1 A then B, 2 B then A,
  // 3 A, #0, B and 4 B, #0, A
  reg [5:0] swaps [27:40];
  initial begin
    swaps[27] = {3'b100, 3'd0}; swaps[28] = {3'b010, 3'd2}; swaps[29] = {3'b100, 3'd1};
    swaps[30] = {3'b010, 3'd4}; swaps[31] = {3'b100, 3'd3}; swaps[32] = {3'b111, 3'd0};
    swaps[33] = {3'b011, 3'd0}; swaps[34] = {3'b101, 3'd2}; swaps[35] = {3'b011, 3'd1};
    swaps[36] = {3'b101, 3'd4}; swaps[37] = {3'b011, 3'd3}; swaps[38] = {3'b000, 3'd0};
    swaps[39] = {3'b111, 3'd3}; swaps[40] = {3'b000, 3'd4};
  end

  egret_c2_x1 dut (.A(A), .B(B), .Q(Q));

  always @(Q)
    changes = changes + 1;

  task check(input expected, input integer expected_changes, input [8*24-1:0] where);
    if (Q !== expected || changes != expected_changes) begin
      if (listed_miss(step)) begin
        $display("MISS %0s (listed): A=%b B=%b Q=%b after %0d changes, expected %b after %0d",
                 where, A, B, Q, changes, expected, expected_changes);
        misses = misses + 1;
      end else begin
        $display("FAIL %0s: A=%b B=%b Q=%b after %0d changes, expected %b after %0d",
                 where, A, B, Q, changes, expected, expected_changes);
        errors = errors + 1;
      end
    end else if (listed_miss(step)) begin
      $display("FAIL %0s: listed as a miss but Q is right", where);
      errors = errors + 1;
    end
  endtask

  initial begin
    step = 0;

    // check the unknown start
    #1 check(1'bx, 0, "inputs unknown");
    A = 0; B = 1;
    #1 check(1'bx, 0, "mixed before agreement");
    B = 0;
    #1 check(1'b0, 1, "both low at start");
    $display("start: Q=%b", Q);

    // Run the bench sequence. Q must change at most once in a step, and only
    // when it differs from the value expected after the step.
    for (step = 1; step <= 26; step = step + 1) begin
      before = Q;
      changes = 0;
      #2 {A, B} = steps[step][2:1];
      #1 check(steps[step][0], before !== steps[step][0], "sequence step");
      $display("step %0d: A=%b B=%b Q=%b", step, A, B, Q);
    end

    // apply the steps with split assignments
    for (step = 27; step <= 40; step = step + 1) begin
      before = Q;
      changes = 0;
      #2;
      case (swaps[step][2:0])
        3'd0: {A, B} = swaps[step][5:4];
        3'd1: begin A = swaps[step][5]; B = swaps[step][4]; end
        3'd2: begin B = swaps[step][4]; A = swaps[step][5]; end
        3'd3: begin A = swaps[step][5]; #0 B = swaps[step][4]; end
        3'd4: begin B = swaps[step][4]; #0 A = swaps[step][5]; end
      endcase
      #1 check(swaps[step][3], before !== swaps[step][3], "split assignment step");
      $display("step %0d: A=%b B=%b Q=%b order %0d", step, A, B, Q, swaps[step][2:0]);
    end

    $display("%0d listed misses", misses);
    if (errors == 0) begin
      $display("PASS egret_c2_x1 model");
      $finish;
    end
    $fatal(1, "%0d checks failed", errors);
  end
endmodule
