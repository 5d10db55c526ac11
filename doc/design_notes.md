# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix that went in.

## Controller and co-simulation

- vlnggen named the library `.so`. It takes the library name from the first argument that ends in `.v`, and the sources end in `.sv`. The build writes a `.v` stub that includes both sources, and the make rule checks that the library exists, because vlnggen exits with 0 even when it fails.
- A deck read wrong levels and wrote a file named `0.5`. Inside `.control`, `>` in a `let` is output redirection. The decks compare with `gt`.
- The Icarus reset test saw unknown outputs at power-up. Declaring `rst_n` as 0 gives no falling edge, so the asynchronous reset never fired. The testbench drives `rst_n` from x to 0 at time 0.
- The vlnggen shim keeps its output state in one static array, so a deck holds exactly one controller instance.
