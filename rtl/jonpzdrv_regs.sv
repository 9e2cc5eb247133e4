// jonpzdrv serial register interface

module jonpzdrv_regs (
  input  logic       clk,     // 4 MHz system clock
  input  logic       rst_n,   // asynchronous reset, active low
  input  logic       scl,
  input  logic       sda_in,
  output logic       scl_oe,  // open-drain enable: 1 holds SCL low
  output logic       sda_oe,  // open-drain enable: 1 pulls SDA low
  output logic [7:0] code,
  output logic       pd,
  output logic       tpre,
  output logic [1:0] tsel
);

  localparam logic [6:0] DeviceAddress = 7'h49;
  localparam logic [7:0] CodeAddress = 8'h00;
  localparam logic [7:0] ControlAddress = 8'h01;
  localparam logic [7:0] KeyAddress = 8'h0E;
  localparam logic [7:0] TestAddress = 8'h0F;
  localparam logic [7:0] KeyValue = 8'hA5;
  localparam int PrechargeCycles = 400;
  // Eight clocks at 4.4 MHz (1.82 us) cover a 1 us SDA rise to 70% (1.42 us) and 250 ns of setup
  localparam int StretchCycles = 8;
  // The wake-up check looks at three bus samples taken after the clock gate opened
  localparam int WakeCheckCycles = 4;

  typedef enum logic [2:0] {
    Idle,
    Device,
    Pointer,
    Write,
    Read,
    Halted
  } state_t;

  // START capture while the clock is stopped
  // A flip-flop clocked by SDA falling samples SCL and then holds itself set, so a START wakes the
  // interface however soon SCL falls after it. The engine keeps the flag cleared while it runs.
  logic start_flag, start_clear, start_clear_n;

  assign start_clear_n = rst_n && !start_clear;

  always_ff @(negedge sda_in or negedge start_clear_n) begin
    if (!start_clear_n) start_flag <= 1'b0;
    else start_flag <= start_flag || scl;
  end

  // Wake-up synchronizer, the only flip-flops on the free-running clock
  logic wake_meta, wake;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake <= 1'b0;
    end else begin
      wake_meta <= start_flag;
      wake <= wake_meta;
    end
  end

  // Clock gate
  logic awake, bus_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk), .GATE(wake || awake), .GCLK(bus_clk)
  );

  // Bus synchronizers and spike filters
  // Two synchronizer stages, then a vote of the last three samples, the same for SCL and SDA. A
  // spike of up to 50 ns is sampled at most once, so it never wins the vote. sda_held is the
  // filtered SDA one clock later, which the engine takes as the data bit when SCL falls, so that
  // the three samples behind it were all taken with SCL high.
  logic scl_meta, scl_sync, scl_last, scl_older, scl_line;
  logic sda_meta, sda_sync, sda_last, sda_older, sda_line, sda_held;
  logic scl_next, sda_next;

  assign scl_next = (scl_sync && scl_last) || (scl_sync && scl_older) || (scl_last && scl_older);
  assign sda_next = (sda_sync && sda_last) || (sda_sync && sda_older) || (sda_last && sda_older);

  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      scl_meta <= 1'b1;
      scl_sync <= 1'b1;
      scl_last <= 1'b1;
      scl_older <= 1'b1;
      scl_line <= 1'b1;
      sda_meta <= 1'b1;
      sda_sync <= 1'b1;
      sda_last <= 1'b1;
      sda_older <= 1'b1;
      sda_line <= 1'b1;
      sda_held <= 1'b1;
    end else begin
      scl_meta <= scl;
      scl_sync <= scl_meta;
      scl_last <= scl_sync;
      scl_older <= scl_last;
      scl_line <= scl_next;
      sda_meta <= sda_in;
      sda_sync <= sda_meta;
      sda_last <= sda_sync;
      sda_older <= sda_last;
      sda_line <= sda_next;
      sda_held <= sda_line;
    end
  end

  // Bus events
  // An SDA edge with SCL high before and after it is held for one clock and counts as a START or
  // STOP only if SCL is still high then, so an SDA change that reaches the target one clock ahead
  // of SCL's fall is never taken for one.
  logic start_pending, stop_pending;
  logic start, stop, scl_rise, scl_fall;

  assign start = start_pending && scl_next;
  assign stop = stop_pending && scl_next;
  assign scl_rise = !scl_line && scl_next;
  assign scl_fall = scl_line && !scl_next;

  // Register map decode
  state_t state;
  logic [3:0] bit_count;
  logic [7:0] shift;
  logic [7:0] pointer;
  logic read_mode;
  logic armed, arm_fresh;
  logic bus_busy;
  logic settled;
  logic [2:0] wake_count;
  logic [3:0] stretch_count;
  logic stretch_seen;
  logic [8:0] precharge_count;
  logic [7:0] read_data;
  logic pointer_mapped;
  logic quiet;

  always_comb begin
    case (pointer)
      CodeAddress:    read_data = code;
      ControlAddress: read_data = {7'b0, pd};
      TestAddress:    read_data = {6'b0, tsel};
      default:        read_data = 8'h00;
    endcase
  end

  assign pointer_mapped = pointer == CodeAddress || pointer == ControlAddress || pointer == KeyAddress
                          || pointer == TestAddress;

  // Bus idle and nothing left to do
  assign quiet = state == Idle && !bus_busy && !tpre && !sda_oe && !scl_oe && !start_pending && !stop_pending
                 && wake_count == 3'd0 && !wake
                 && scl_meta && scl_sync && scl_last && scl_older && scl_line
                 && sda_meta && sda_sync && sda_last && sda_older && sda_line && sda_held;

  // Byte engine
  // The bit count follows SCL's rising edges in a frame of nine clocks, and each bit is taken when
  // SCL falls. A byte is complete on the falling edge after its eighth bit, so a START or STOP
  // before that edge leaves every register unchanged. The register address advances after every
  // data byte written or read. A byte written to an address outside the map is not acknowledged,
  // and KEY and such addresses read 00. Whenever the target changes SDA after SCL falls, it holds
  // SCL low until its own filter has seen the new level, so that SDA is set up before SCL can rise.
  always_ff @(posedge bus_clk or negedge rst_n) begin : engine
    logic drive;
    logic [7:0] received;
    logic end_of_transfer;

    if (!rst_n) begin
      state <= Idle;
      bit_count <= 4'd0;
      shift <= 8'h00;
      pointer <= 8'h00;
      read_mode <= 1'b0;
      armed <= 1'b0;
      arm_fresh <= 1'b0;
      bus_busy <= 1'b0;
      start_pending <= 1'b0;
      stop_pending <= 1'b0;
      sda_oe <= 1'b0;
      scl_oe <= 1'b0;
      stretch_count <= 4'd0;
      stretch_seen <= 1'b0;
      awake <= 1'b1;
      start_clear <= 1'b1;
      settled <= 1'b0;
      wake_count <= 3'd0;
      code <= 8'h00;
      pd <= 1'b1;
      tpre <= 1'b0;
      tsel <= 2'b00;
      precharge_count <= 9'd0;
    end else if (!awake) begin
      // Take the START that opened the clock gate
      awake <= 1'b1;
      start_clear <= 1'b1;
      settled <= 1'b0;
      wake_count <= 3'(WakeCheckCycles);
      bus_busy <= 1'b1;
      state <= Device;
      bit_count <= 4'd0;
    end else begin
      // Time the precharge phase
      if (tpre) begin
        if (precharge_count == 9'd0) tpre <= 1'b0;
        else precharge_count <= precharge_count - 9'd1;
      end

      // Release SCL one clock after the filtered SDA shows the driven level, or after StretchCycles
      // clocks where another device holds SDA low
      if (scl_oe) begin
        stretch_count <= stretch_count + 4'd1;
        stretch_seen <= sda_next != sda_oe;
        if ((stretch_seen && sda_next != sda_oe) || stretch_count == 4'(StretchCycles - 1)) scl_oe <= 1'b0;
      end

      // Hold SDA edges seen with SCL high
      start_pending <= scl_line && scl_next && sda_line && !sda_next;
      stop_pending <= scl_line && scl_next && !sda_line && sda_next;

      // End a transfer at a STOP or a repeated START
      // The arm survives only the end of the transfer that wrote KEY, and only at a byte boundary.
      end_of_transfer = stop || (start && bus_busy && !(state == Device && bit_count == 4'd0));
      if (end_of_transfer) begin
        if (!arm_fresh || bit_count > 4'd1) armed <= 1'b0;
        arm_fresh <= 1'b0;
      end

      if (start) begin
        bus_busy <= 1'b1;
        sda_oe <= 1'b0;
        if (state != Halted) begin
          state <= Device;
          bit_count <= 4'd0;
        end
      end else if (stop) begin
        state <= Idle;
        bit_count <= 4'd0;
        bus_busy <= 1'b0;
        sda_oe <= 1'b0;
      end else if (state != Idle && state != Halted && scl_rise) begin
        bit_count <= bit_count + 4'd1;
      end else if (state != Idle && state != Halted && scl_fall) begin
        drive = 1'b0;
        received = {shift[6:0], sda_held};
        if (bit_count == 4'd8) begin
          // Finish a byte
          if (state != Read) shift <= received;
          case (state)
            Device: begin
              if (received[7:1] == DeviceAddress) begin
                read_mode <= received[0];
                drive = 1'b1;
                if (received[0]) armed <= 1'b0;
              end else begin
                state <= Idle;
                armed <= 1'b0;
              end
            end
            Pointer: begin
              if (received == CodeAddress || received == ControlAddress || received == KeyAddress
                  || received == TestAddress) begin
                pointer <= received;
                drive = 1'b1;
              end else begin
                state <= Halted;
                armed <= 1'b0;
              end
            end
            Write: begin
              armed <= (pointer == KeyAddress) && (received == KeyValue);
              arm_fresh <= (pointer == KeyAddress) && (received == KeyValue);
              if (pointer_mapped) begin
                pointer <= pointer + 8'd1;
                drive = 1'b1;
                case (pointer)
                  CodeAddress:    code <= received;
                  ControlAddress: pd <= received[0];
                  TestAddress: begin
                    if (armed) begin
                      tsel <= received[1:0];
                      tpre <= received[1:0] != 2'b00;
                      precharge_count <= 9'(PrechargeCycles - 1);
                    end
                  end
                  default: ;
                endcase
              end else begin
                state <= Idle;
              end
            end
            default: ;
          endcase
        end else if (bit_count == 4'd9) begin
          // Start the next byte
          bit_count <= 4'd0;
          if ((state == Device && read_mode) || (state == Read && !sda_held)) begin
            state <= Read;
            shift <= read_data;
            drive = !read_data[7];
            pointer <= pointer + 8'd1;
          end else if (state == Read) begin
            state <= Idle;
          end else if (state == Device) begin
            state <= Pointer;
          end else if (state == Pointer) begin
            state <= Write;
          end
        end else if (bit_count != 4'd0) begin
          // Take a data bit, or drive the next one
          if (state == Read) begin
            shift <= {shift[6:0], 1'b0};
            drive = !shift[6];
          end else begin
            shift <= received;
          end
        end else begin
          drive = sda_oe;
        end

        // Stretch the clock while a changed SDA settles
        sda_oe <= drive;
        if (drive != sda_oe) begin
          scl_oe <= 1'b1;
          stretch_count <= 4'd0;
          stretch_seen <= 1'b0;
        end
      end

      // Drop a wake-up that no START followed
      // A START wakes the interface with SDA low or, once SCL has fallen, with SCL low, for at least
      // the 1.9 us that Fast-mode allows before SCL's first rise. A spike on SDA leaves both high.
      if (wake_count != 3'd0) begin
        wake_count <= wake_count - 3'd1;
        if (wake_count == 3'd1 && scl_next && sda_next && state == Device && bit_count == 4'd0) begin
          state <= Idle;
          bus_busy <= 1'b0;
        end
      end

      // Stop the clock after two quiet clocks with the START flag free
      // A START whose SDA fall comes as the flag is released may leave the flag clear or
      // metastable, but the running synchronizer samples it and keeps the gate open. A START after
      // the gate has closed sets the flag cleanly.
      if (!quiet) begin
        start_clear <= 1'b1;
        settled <= 1'b0;
      end else if (start_clear) begin
        start_clear <= 1'b0;
      end else if (!settled) begin
        settled <= 1'b1;
      end else begin
        awake <= 1'b0;
      end
    end
  end

endmodule
