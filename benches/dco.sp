DCO frequency over every bank code at both fine ends

.include integration.spice
.include dco_fixture.spice

.control
set num_threads=1
save tank_p tank_n
set created = 0
let bank_code = 0
while bank_code < 64
  foreach fine_code 0 511
    alterparam bank = $&bank_code
    alterparam fine = $fine_code
    reset
    tran 4p 2.5n 0 4p

    * Measure the period over six cycles after 0.6 ns of settling. Six cycles of the slowest code
    * (bank 0, fine 0 at slow, about 4.07 GHz) end by 2.33 ns.
    let tank = v(tank_p) - v(tank_n)
    let first_edge = -1
    let last_edge = -1
    meas tran first_edge when tank=0 rise=1 td=0.6n
    meas tran last_edge when tank=0 rise=7 td=0.6n

    * A failed measure is written as nan so no stale value reaches the file
    if first_edge > 0 and last_edge > first_edge
      let frequency = 6 / (last_edge - first_edge)
      set result = "$&frequency"
      echo bank $&bank_code fine $fine_code: $result Hz
    else
      set result = nan
      echo bank $&bank_code fine $fine_code: no oscillation found
    end

    * write one line per run
    if $created = 0
      echo $&bank_code $fine_code $result > dco_codes.txt
      set created = 1
    else
      echo $&bank_code $fine_code $result >> dco_codes.txt
    end
    destroy all
    setplot const
  end
  let bank_code = bank_code + 1
end
.endc

.end
