# Deliberate bad test input: a Magic setup that loads no technology, so Magic keeps its own
# minimum one. The layout rule must stop on it before any cell is drawn.
