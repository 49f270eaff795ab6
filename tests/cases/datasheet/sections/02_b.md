
## Registers

<!-- register summary -->

<!-- register fields -->
