# UNMET

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U1 | whole product cold | 2 min | 46.6 min | reports/performance.md |
|U2| ICGx1 delay tables | built | failing | reports/timing.md |

U3 is not a row: | U3 | text
