# Cases of the logic bench that fail on the current logic, each with the reason. A listed case still
# runs and prints its result, and one that passes is reported so that its row can go.
[misses]
