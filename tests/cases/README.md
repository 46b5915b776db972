# Test cases

Waveform files in the form that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`.

| File | Made by | Content |
|---|---|---|
| delay_known.txt | typed | a 200 mV input step each way, output through 0.9 V 0.55 ns after the rising and 0.35 ns after the falling input crossing |
| delay_swapped.txt | typed | the same with the output inverted |
| delay_truncated.txt | `head -c 330 delay_known.txt` | cut in the middle of a line |
| delay_short.txt | `head -n 7 delay_known.txt` | cut at a line boundary, before 5 ns |
| delay_garbled.txt | `sed` of delay_known.txt | a field that is not a number |
| delay_header.txt | `sed` of delay_known.txt | a header with another vector name |
| trip_known.txt | make_trip_cases.py | a triangle sweep, trip points at +20 and -20 mV |
| trip_swapped.txt | make_trip_cases.py | the same with the output inverted |
