# Measurement test records

The records in this folder are made by tests/make_cases.py (run `python3 tests/make_cases.py` from the project root) and read by the measurement tests, which also check that the script still writes them byte for byte. Each follows the layout of ngspice `wrdata` with `numdgt=10`: one row for each point, the scale and then the value, with no header. ngspice writes no comment lines, and the readers reject any line that it would not write, so the records carry no note of their origin.

## 1. Two-tone records

Every two-tone record holds tones at 10 and 11 MHz on a 0.97 V common mode, sampled every 5 ns for 2.25 us. A start-up transient fills the first 0.25 us, which lies outside the 2 us window. The records also carry 10 uV rms of seeded noise and spurs at 8, 13, 20, 21 and 22 MHz, and the second-order product at 1 MHz, so that a wrong bin reads a wrong level. Their contents are listed below.

| File                | Tones (V peak) | 2f1-f2 (dBc) | 2f2-f1 (dBc) | f2-f1 (dBc) |
|---------------------|----------------|--------------|--------------|-------------|
| im3_m30.txt         | 0.1, 0.1       | -30          | -30          | -50         |
| im3_m40.txt         | 0.1, 0.1       | -40          | -40          | -50         |
| im3_m60.txt         | 0.1, 0.1       | -60          | -60          | -50         |
| im3_lower_worse.txt | 0.1, 0.1       | -40          | -50          | -50         |
| im3_upper_worse.txt | 0.1, 0.1       | -50          | -40          | -50         |
| im3_weak_f1.txt     | 0.05, 0.1      | -40          | -40          | -50         |
| im3_weak_f2.txt     | 0.1, 0.05      | -40          | -40          | -50         |
| im3_jitter.txt      | 0.1, 0.1       | -40          | -40          | -50         |
| im3_im2_m35.txt     | 0.1, 0.05      | -40          | -40          | -35         |

The products are given against the smaller tone. The time step of im3_jitter.txt varies by 20%, as in a record written without `linearize`.

## 2. Responses

The responses are the ideal high-pass in dB on the grid of `ac dec 40 100k 100meg`, as listed below.

| File              | Cutoff (MHz) | Offset (dB) | Sweep             |
|-------------------|--------------|-------------|-------------------|
| resp_1mhz.txt     | 1            | 0           | 0.1 to 100 MHz    |
| resp_4mhz.txt     | 4            | 0           | 0.1 to 100 MHz    |
| resp_4p2mhz.txt   | 4.2          | 0           | 0.1 to 100 MHz    |
| resp_4mhz_low.txt | 4            | -0.3        | 0.1 to 100 MHz    |
| resp_short.txt    | 4            | 0           | 0.1 to 7.9 MHz    |

## 3. Wake-up and rejection records

These records are sampled every 5 ns. The wake-up output carries a 10 MHz tone on 0.97 V at 1% of its final 0.1 V amplitude while HOLD is high (3.16%, or -30 dB, in wake_out_leaky.txt), and from the HOLD release at 2.2 us its envelope rises as 1 - 0.99 exp(-t/tau), so it is within 1% of final tau ln(99) later. WAKE rises at 0.5 us. The rejection records carry a 10 MHz and a 0.4 MHz tone.

| File                | Content                                               |
|---------------------|-------------------------------------------------------|
| wake_out_fast.txt   | envelope with tau = 0.3 us, 8 us long                 |
| wake_out_slow.txt   | envelope with tau = 0.6 us, 8 us long                 |
| wake_out_leaky.txt  | envelope with tau = 0.3 us, -30 dB during HOLD        |
| wake_wake.txt       | WAKE, 0 to 1.8 V at 0.5 us                            |
| wake_hold.txt       | HOLD, 1.8 to 0 V at 2.2 us                            |
| reject_source.txt   | 0.1 V at 10 MHz and 0.1 V at 0.4 MHz                  |
| reject_output.txt   | 0.112 V at 10 MHz and 0.001 V at 0.4 MHz              |

## 4. Tap records

The tap records hold tones at 10 and 11 MHz, 50 mV peak in tap_main.txt, on 0.97 V, sampled every 5 ns for 2.25 us. The others scale and shift each tone against tap_main.txt, as listed below. The records marked ground also carry the ground node of tap_ground.txt, which is 0.97 V with a 2 mV tone at 10 MHz and a 20 mV tone at 3 MHz.

| File                 | Gain at 10, 11 MHz | Shift at 10, 11 MHz (deg) |
|----------------------|--------------------|---------------------------|
| tap_main.txt         | 1, 1               | 0, 0                      |
| tap_aux_f2_worse.txt | 1.26, 1.25         | 2, -5                     |
| tap_aux_f1_worse.txt | 1.24, 1.2599       | -6, 1                     |
| tap_main_ground.txt  | 1, 1, on ground    | 0, 0                      |
| tap_aux_ground.txt   | 1.26, 1.25, on ground | 2, -5                  |
| tap_ground.txt       | the ground node alone | none                   |

## 5. Mismatch runs

The mismatch records follow the `spec/values.csv` layout of `signoff sim`, one line for each sample of im3_mismatch between two rows of no sample. They are read by mk/mismatch.py, as listed below.

| File               | Samples (dBc)                           | Expected                                   |
|--------------------|-----------------------------------------|--------------------------------------------|
| mm_five.csv        | -60, -50, -55, -65, -52                 | worst -50 (sample 2), mean -56.4, sigma 6.107 |
| mm_worst_first.csv | -50.5, -60, -55                         | worst -50.5 (sample 1)                     |
| mm_worst_last.csv  | -50.5 (sample 3, listed first), -60, -55 | worst -50.5 (sample 3)                    |
| mm_garbled.csv     | -60, n/a, -55                           | rejected                                   |
| mm_one.csv         | -60                                     | rejected, too few samples                  |
| mm_other_row.csv   | two samples of another row              | rejected, no samples of im3_mismatch       |

## 6. Broken records

The following records must be rejected by both readers.

| File           | Fault                                                    |
|----------------|----------------------------------------------------------|
| empty.txt      | no rows                                                  |
| garbled.txt    | text in the value column of row 8                        |
| one_column.txt | the time column alone                                    |
| complex.txt    | real and imaginary columns, as `wrdata v(out)` after .ac |
