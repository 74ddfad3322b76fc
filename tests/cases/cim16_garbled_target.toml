# A cim16 target cut off in a table header.

[column
rows = 16
