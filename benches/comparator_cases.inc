* ============================================================================
* comparator_cases.inc  input sequence of the comparator decisions
* ============================================================================

* Decision k is taken at the comparator clock edge 2 ns + k * 10.4 ns, and
* its input is set 2.6 ns before that edge, early in the reset phase, as the
* DAC sets it in the converter. The sequence is listed in the following
* table, and comparator_measure.inc holds the same list as expected_mv.
*
*   decisions   input (mV)                 case
*   0           +1                         sets the output latch
*   1 to 6      -1 +1 -1 +1 -1 +1          alternating signs
*   7, 8        -500, +1                   other sign after a large input
*   9, 10       +500, -1                   other sign after a large input
*   11, 12      -500, -1                   same sign after a large input
*   13, 14      +500, +1                   same sign after a large input
*   15, 16      +1 +1                      repeated sign
*   17 to 20    -1 -1 -1 -1                repeated sign

.func vp(mv) = {0.5 + mv * 0.5e-3}
.func vn(mv) = {0.5 - mv * 0.5e-3}

Vinp  inp_source 0 PWL(
+ 0       {vp(1)}
+ 7.8n    {vp(1)}      7.9n    {vp(-1)}
+ 18.2n   {vp(-1)}     18.3n   {vp(1)}
+ 28.6n   {vp(1)}      28.7n   {vp(-1)}
+ 39.0n   {vp(-1)}     39.1n   {vp(1)}
+ 49.4n   {vp(1)}      49.5n   {vp(-1)}
+ 59.8n   {vp(-1)}     59.9n   {vp(1)}
+ 70.2n   {vp(1)}      70.3n   {vp(-500)}
+ 80.6n   {vp(-500)}   80.7n   {vp(1)}
+ 91.0n   {vp(1)}      91.1n   {vp(500)}
+ 101.4n  {vp(500)}    101.5n  {vp(-1)}
+ 111.8n  {vp(-1)}     111.9n  {vp(-500)}
+ 122.2n  {vp(-500)}   122.3n  {vp(-1)}
+ 132.6n  {vp(-1)}     132.7n  {vp(500)}
+ 143.0n  {vp(500)}    143.1n  {vp(1)}
+ 174.2n  {vp(1)}      174.3n  {vp(-1)} )

Vinn  inn_source 0 PWL(
+ 0       {vn(1)}
+ 7.8n    {vn(1)}      7.9n    {vn(-1)}
+ 18.2n   {vn(-1)}     18.3n   {vn(1)}
+ 28.6n   {vn(1)}      28.7n   {vn(-1)}
+ 39.0n   {vn(-1)}     39.1n   {vn(1)}
+ 49.4n   {vn(1)}      49.5n   {vn(-1)}
+ 59.8n   {vn(-1)}     59.9n   {vn(1)}
+ 70.2n   {vn(1)}      70.3n   {vn(-500)}
+ 80.6n   {vn(-500)}   80.7n   {vn(1)}
+ 91.0n   {vn(1)}      91.1n   {vn(500)}
+ 101.4n  {vn(500)}    101.5n  {vn(-1)}
+ 111.8n  {vn(-1)}     111.9n  {vn(-500)}
+ 122.2n  {vn(-500)}   122.3n  {vn(-1)}
+ 132.6n  {vn(-1)}     132.7n  {vn(500)}
+ 143.0n  {vn(500)}    143.1n  {vn(1)}
+ 174.2n  {vn(1)}      174.3n  {vn(-1)} )
