// jonpzdrv serial register interface

module jonpzdrv_regs (
  input  logic       clk,     // 4 MHz system clock
  input  logic       rst_n,   // asynchronous reset, active low
  input  logic       scl,
  input  logic       sda_in,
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

  typedef enum logic [2:0] {
    Idle,
    Device,
    Pointer,
    Write,
    Read
  } state_t;

  // Bus synchronizers
  // SDA passes one stage more than SCL, so that a master which changes SDA right after SCL falls
  // (zero hold time) is never taken for a START or STOP.
  logic scl_meta, scl_sync, scl_last;
  logic sda_meta, sda_sync, sda_delayed, sda_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scl_meta <= 1'b1;
      scl_sync <= 1'b1;
      scl_last <= 1'b1;
      sda_meta <= 1'b1;
      sda_sync <= 1'b1;
      sda_delayed <= 1'b1;
      sda_last <= 1'b1;
    end else begin
      scl_meta <= scl;
      scl_sync <= scl_meta;
      scl_last <= scl_sync;
      sda_meta <= sda_in;
      sda_sync <= sda_meta;
      sda_delayed <= sda_sync;
      sda_last <= sda_delayed;
    end
  end

  // Bus events
  logic scl_rise, scl_fall, start, stop;

  assign scl_rise = scl_sync && !scl_last;
  assign scl_fall = !scl_sync && scl_last;
  assign start = scl_sync && scl_last && !sda_delayed && sda_last;
  assign stop = scl_sync && scl_last && sda_delayed && !sda_last;

  // Register map decode
  state_t state;
  logic [3:0] bit_count;
  logic [7:0] shift;
  logic [7:0] pointer;
  logic read_mode;
  logic master_ack;
  logic armed;
  logic [8:0] precharge_count;
  logic [7:0] read_data;
  logic pointer_mapped, shift_mapped;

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
  assign shift_mapped = shift == CodeAddress || shift == ControlAddress || shift == KeyAddress
                        || shift == TestAddress;

  // Byte engine
  // The bit count follows SCL's rising edges in a frame of nine clocks. A byte is complete on the
  // falling edge after its eighth bit, so a START or STOP before that edge leaves every register
  // unchanged. The register address advances after every data byte written or read. A byte written
  // to an address outside the map is not acknowledged, and KEY and such addresses read 00.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      bit_count <= 4'd0;
      shift <= 8'h00;
      pointer <= 8'h00;
      read_mode <= 1'b0;
      master_ack <= 1'b0;
      armed <= 1'b0;
      sda_oe <= 1'b0;
      code <= 8'h00;
      pd <= 1'b1;
      tpre <= 1'b0;
      tsel <= 2'b00;
      precharge_count <= 9'd0;
    end else begin
      // Time the precharge phase
      if (tpre) begin
        if (precharge_count == 9'd0) tpre <= 1'b0;
        else precharge_count <= precharge_count - 9'd1;
      end

      if (start) begin
        state <= Device;
        bit_count <= 4'd0;
        sda_oe <= 1'b0;
      end else if (stop) begin
        state <= Idle;
        bit_count <= 4'd0;
        sda_oe <= 1'b0;
      end else if (state != Idle && scl_rise) begin
        // Sample a data bit or the master's acknowledge
        if (bit_count == 4'd8) master_ack <= !sda_delayed;
        else if (state != Read) shift <= {shift[6:0], sda_delayed};
        bit_count <= bit_count + 4'd1;
      end else if (state != Idle && scl_fall) begin
        if (bit_count == 4'd8) begin
          // Finish a byte
          sda_oe <= 1'b0;
          case (state)
            Device: begin
              if (shift[7:1] == DeviceAddress) begin
                read_mode <= shift[0];
                sda_oe <= 1'b1;
              end else begin
                state <= Idle;
              end
            end
            Pointer: begin
              if (shift_mapped) begin
                pointer <= shift;
                sda_oe <= 1'b1;
              end else begin
                state <= Idle;
              end
            end
            Write: begin
              armed <= (pointer == KeyAddress) && (shift == KeyValue);
              if (pointer_mapped) begin
                pointer <= pointer + 8'd1;
                sda_oe <= 1'b1;
                case (pointer)
                  CodeAddress:    code <= shift;
                  ControlAddress: pd <= shift[0];
                  TestAddress: begin
                    if (armed) begin
                      tsel <= shift[1:0];
                      tpre <= shift[1:0] != 2'b00;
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
          sda_oe <= 1'b0;
          if ((state == Device && read_mode) || (state == Read && master_ack)) begin
            state <= Read;
            shift <= read_data;
            sda_oe <= !read_data[7];
            pointer <= pointer + 8'd1;
          end else if (state == Read) begin
            state <= Idle;
          end else if (state == Device) begin
            state <= Pointer;
          end else if (state == Pointer) begin
            state <= Write;
          end
        end else if (state == Read && bit_count != 4'd0) begin
          // Drive the next data bit
          shift <= {shift[6:0], 1'b0};
          sda_oe <= !shift[6];
        end
      end
    end
  end

endmodule
