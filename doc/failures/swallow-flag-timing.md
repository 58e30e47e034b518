# Swallow counter: flag later than the next pin edge at ss_hot

## Symptom

With the prescaler dividing at ss_hot, N = 26 read 25 cycles at 5.74 GHz and 24 at 5.2 GHz, while N = 25 was right (`divider` bench at ss_hot, on the counter as it then was).

## Cause

The flag for the first of the two swallowed periods came from y, which changes on the q1 edge that the pin edge before it launched. The path pin, q1, y, flag took about 300 ps, and the mc register then missed the next pin edge 348 ps later, so mc stayed high for one pin period instead of two.

## Fix

An early flag (q1b and x and fbq) is registered on pin one period ahead and, with nsel high, sets the flag for the first swallowed period. x and fbq change only on the pin edges that raise q1, so both flag terms wait only for q1 after a pin edge. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner.
