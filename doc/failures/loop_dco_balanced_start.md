# DCO stuck in its balanced state

With the supply and `en` ramping together from zero (`benches/loop.py`, band sweep at tt), all four DCO instances settled at a DC point with every phase near mid-supply and never oscillated. The ring is symmetric, and a noiseless transient that starts from zero keeps it balanced. The decks now raise `en` 4 ns after the supply, so the DCO's reset holds ph0 low first and the ring leaves an unbalanced state. The bias cell needs about 17 ns after `en` and the DCO about 12 ns more, so the divider bench releases the counter at 80 ns.
