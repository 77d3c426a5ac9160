# The plan's CPU budget as a printed figure: budget_line USED BUDGET, both in whole seconds
budget_line() {
    local used=$1 budget=$2
    if ! [[ "$used" =~ ^[0-9]+$ && "$budget" =~ ^[0-9]+$ ]]; then
        echo "budget: the CPU time '$used' or the budget '$budget' is not a whole number of seconds" >&2
        return 1
    fi
    echo "CPU time ${used} s of the plan's budget of ${budget} s"
    if [ "$used" -gt "$budget" ]; then
        echo "over the plan's CPU budget"
    fi
}
