# Converter pulse that never rose in the loop

## Symptom

In the first whole-PLL run with the codes held, TIN stayed low for every reference cycle,
although REF and DIV both toggled and the pulse generator's two flip-flops did too.

## Cause

The pulse generator was built like a phase-frequency detector: TIN was REF's flip-flop and not
DIV's, and both were cleared when both had fired. The loop starts with a DIV edge before the
first REF edge, so DIV's flip-flop was always set first, each REF edge then cleared both at once,
and the pairing stayed that way. A detector whose lock point is half a reference period keeps
whichever order it starts in.

## Fix

TIN is now a set-reset function: REF's flip-flop sets it, a DIV edge clears it, and DIV's
flip-flop clears itself after a gate delay. Each REF edge pairs with the DIV edge after it,
whatever happened before.
