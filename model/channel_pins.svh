// Channel pins and the bench clock, for the model's testbenches

    real        vdd = 1.8;
    real        vss = 0.0;
    real        vcm = 0.45;
    real        temp_c = 27.0;
    logic       en = 1'b0;
    logic       recal = 1'b0;
    logic       phi1 = 1'b0;
    logic       phi2 = 1'b0;
    logic       trim_force = 1'b0;
    logic [7:0] trim_value = 8'd0;
    real        out;
    logic       ready, sat;
    logic [7:0] trim;

    // two phases of 490 ns with 10 ns gaps, edges at the transistor benches' 50% points
    initial begin
        #11;
        forever begin
            phi1 = 1'b1;
            #490 phi1 = 1'b0;
            #10 phi2 = 1'b1;
            #490 phi2 = 1'b0;
            #10;
        end
    end
