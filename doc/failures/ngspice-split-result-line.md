# Result line split by an ngspice note

The model bench at ff_cold failed with `garbled line: RESULT cNote: Starting dynamic gmin stepping`, read from the fine-phase log of the ratio run.
ngspice writes its notes to stderr unbuffered and its echoes to stdout buffered, and `ratio::simulate` sent both to one file, so a note landed inside a RESULT line whenever the operating point needed gmin stepping.
The ratio bench runs at tt, ss_cold and ff_hot only and had not met it.
`ratio::simulate` and the block-run decks now send stderr to a file of their own (`NAME.err`) and read stdout followed by stderr, so error lines are still found and no result line is cut.
The trim deck still writes both streams to one file.
