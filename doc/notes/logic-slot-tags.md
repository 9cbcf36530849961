# Read slots marked a cycle early

## Seen

The first reads through the Verilator bench returned every second word. Six isolated reads four clocks apart delivered the words of reads 1, 3 and 5, each correct and in order, and the framing count of rd_deser reached its write state once per read.

## Cause

rl_gate marks each open gate cycle that carries a burst's data, so that the controller side can drop the word of a gap slot between reads two clocks apart. The first version raised the slot mark for a read seen rl - 1 edges ago without asking whether the gate was open. For an isolated read that marked the cycle before the gate opened as an empty slot, so every read pushed an empty tag and then its own, and each word was paired with the tag of the read before.

## Fix

A cycle is a slot when it carries a read's data (the read was taken rl edges ago), or when the gate stays open through it because a read was taken rl + 1 edges ago and another rl - 1 edges ago. The close_reads case (reads one and two clocks apart) and the single_read case cover it.
