# Project

Text before the table.

<!-- results table: make datasheet -->
| Row | Worst |
|---|---|
| old | 1 V |
<!-- end of results table -->

Text after the table.
