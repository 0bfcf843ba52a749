# Output gate used kit latches

The first output gate used kit DHLx1 and DLLx1 latches, which the loop bench does not list. It now uses transistor latches.
