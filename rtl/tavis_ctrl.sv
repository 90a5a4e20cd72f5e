// Input registers of one Tavis port, with the replica register that starts the wordline timer.
module tavis_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        en_q,
    output logic        we_q,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        rep_q,   // changes on every enabled cycle
    output logic        rep_old  // rep_q as it stood while the clock was low
);

  // PORT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_q  <= 1'b0;
      we_q  <= 1'b0;
      a_q   <= '0;
      rep_q <= 1'b0;
    end else begin
      en_q <= en;
      if (en) begin
        we_q  <= we;
        a_q   <= a;
        rep_q <= ~rep_q;
      end
    end
  end

  // DATA REGISTERS
  // A kit clock gate passes the clock to them on writes only, so a read clocks none of them.
  logic d_clk;

  sky130_fd_sc_hd__dlclkp_1 data_clock_gate (
      .CLK (clk),
      .GATE(en & we),
      .GCLK(d_clk)
  );

  always_ff @(posedge d_clk or negedge rst_n) begin
    if (!rst_n) d_q <= '0;
    else d_q <= d;
  end

  // REPLICA REFERENCE
  // Follows rep_q on the falling edge, so the two differ from the clock-to-Q of an enabled
  // cycle until the clock falls, and the timer sees that as the register having settled.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rep_old <= 1'b0;
    else rep_old <= rep_q;
  end

endmodule
