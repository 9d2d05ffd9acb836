# Low comparator output read as missing

The first history measure preset the output sample to -1 and took any value of at least 0 V as read. A low output at the end of a decision sat at -0.5 uV at ff_cold, so one correct decision out of 21 was counted as unread and wrong.
The sample is now preset to -10 V and taken as read above -1 V, and the comparator bench then read zero wrong decisions at ff_cold.
